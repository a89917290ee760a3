.subckt toy_nfet d g s b
RCHANNEL d inner 4k
RSOURCE inner s 1k
RGATE g inner 100k
RBODY b s 1meg
.ends

.subckt toy_pfet d g s b
RCHANNEL d inner 6k
RSOURCE inner s 1k
RGATE g inner 100k
RBODY b s 1meg
.ends
