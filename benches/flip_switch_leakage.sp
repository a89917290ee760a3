Flip switch off leakage with 1 V across
* Two copies of the cell take the two directions in one operating point.
VSUPPLY vdd 0 {vdd}
VENABLE en 0 0
VCAP_HIGH cap_high 0 1
VOUT_LOW out_low 0 0
XFORWARD cap_high out_low en vdd 0 flip_switch
VCAP_LOW cap_low 0 0
VOUT_HIGH out_high 0 1
XREVERSE cap_low out_high en vdd 0 flip_switch

.control
set num_threads=1
op
let into_out = abs(i(vout_low))
let into_cap = abs(i(vcap_low))
let worst = into_out
if into_cap > worst
  let worst = into_cap
end
let off_leakage_na = worst*1e9
echo "off_leakage_na = $&off_leakage_na"
.endc
.end
