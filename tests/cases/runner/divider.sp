Divider at two supply scales
.param scale=1
VSUPPLY top 0 {scale*vdd}
XDUT top mid 0 divider

.control
op
let current = -1e6*i(vsupply)
let middle = v(mid)
echo "full_current_ua = $&current" > divider.txt
echo "full_mid_v = $&middle" >> divider.txt

* HALF SUPPLY
alterparam scale=0.5
reset
op
let current = -1e6*i(vsupply)
echo "half_current_ua = $&current" >> divider.txt
.endc
.end
