Non-overlap cell static supply current
* Two copies of the cell, each with its own supply, take IN low and IN high
* in one operating point.

VSUPPLY_LOW vdd_low 0 {vdd}
XLOW 0 out_low vdd_low 0 nonoverlap_cell
VSUPPLY_HIGH vdd_high 0 {vdd}
VIN_HIGH in_high 0 {vdd}
XHIGH in_high out_high vdd_high 0 nonoverlap_cell

.control
set num_threads=1
op
let low_na = abs(i(vsupply_low))*1e9
let high_na = abs(i(vsupply_high))*1e9
let static_current_na = low_na
if high_na > static_current_na
  let static_current_na = high_na
end
echo "static_low_na = $&low_na"
echo "static_high_na = $&high_na"
echo "static_current_na = $&static_current_na"
.endc
.end
