Channel idle supply current, every phase input low
.include $ROOT/build/bench/channel_drive.spice

* SUPPLY
VSUPPLY vdd 0 {vdd}

* PHASES
VPH ph 0 0
VPL pl 0 0
VNH nh 0 0
VNL nl 0 0
VS1P s1p 0 0
VS2P s2p 0 0
VS3P s3p 0 0
VS4P s4p 0 0
VS1N s1n 0 0
VS2N s2n 0 0
VS3N s3n 0 0
VS4N s4n 0 0

* CHANNEL
XDUT vdd 0 outp outn ph pl nh nl s1p s2p s3p s4p s1n s2n s3n s4n adiabatic_channel

* TRANSDUCER
RMOTIONAL outp motional_l {load_r}
LMOTIONAL motional_l motional_c {load_ls}
CMOTIONAL motional_c outn {load_cs}
CPARALLEL outp outn {load_cp}

* SOLVER
* The transient starts from rest with uic, so the supply steps to VDD at 0 s.
* Gear integration damps what that step leaves. The trapezoidal rule keeps it
* as a swing of the supply current from step to step, several times its mean.
.option klu method=gear
.tran 100n 20u uic

.control
set num_threads=1

* OPERATING POINT
* Turn off the transient fallback that ngspice takes when Newton, gmin and
* source stepping all fail. Its result is a 10 us transient from rest, much
* like the run below, and it gave an inductor across the supply a finite
* current without an error.
optran 1 1 1 0 0 0
op
let op_leakage_ua = -1e6*i(vsupply)
echo "op_leakage_ua = $&op_leakage_ua"

* FROM REST
run

* MEAN OVER THE WINDOW
* Take the window's charge over its length. meas avg read the sloping current
* of a stand-in off where 10 us fell between two time points.
meas tran supply_charge integ i(vsupply) from=10u to=20u
let leakage_ua = -1e6*supply_charge/10e-6
echo "leakage_ua = $&leakage_ua"

* AGAINST THE OPERATING POINT
* Read the op result as op1.op_leakage_ua. A vector made before the first
* analysis would reach this plot too, but a failed op would leave it at its
* starting value, and the deck would compare against that.
let op_error_pct = 100*abs(leakage_ua - op1.op_leakage_ua)/abs(op1.op_leakage_ua)
echo "op_error_pct = $&op_error_pct"
.endc
.end
