Non-overlap cell delays, pulse rejection and the RC check

* SUPPLY
VSUPPLY vdd 0 {vdd}

* INPUT
* A 12 ns phase from 1 ns, then a 1 ns pulse from 45 ns, once the slow node
* has discharged. Edges take 0.1 ns and the widths are between 50% points.
VIN in 0 pwl(0 0 0.95n 0 1.05n {vdd} 12.95n {vdd} 13.05n 0
+ 44.95n 0 45.05n {vdd} 45.95n {vdd} 46.05n 0) ac 1

* CELL, LOADED BY A FLIP SWITCH
XDUT in en vdd 0 nonoverlap_cell
VCAP cap 0 {0.5*vdd}
VOUT out 0 {0.5*vdd}
XLOAD cap out en vdd 0 flip_switch

* TEMPERATURE DERATING OF XHIGH_PO
.include $ROOT/benches/xhigh_po_derating.spice

.option klu

.control
set num_threads=1

* Vectors made before the first analysis stay visible in every later one
let total_cap = 0
let branch_cap = 0
let branch_resistance = 0

* INPUT PORT ADMITTANCE
* The input is the RC branch beside the AND's gate capacitance Cg. At 1 MHz
* the branch is a plain capacitor, so the imaginary part gives C + Cg. At
* 200 MHz, with a = wRC near 4, the real part is a^2/((1 + a^2) R) and the
* imaginary part falls short of w(C + Cg) by a times the real part. Those
* three give R and C without Cg. Keep the second frequency low, because the
* gate resistance in series with Cg adds to the real part as w squared.
ac lin 1 1meg 1meg
let total_cap = mean(imag(-i(vin)))/(2*pi*1e6)
ac lin 1 200meg 200meg
let omega = 2*pi*2e8
let conductance = mean(real(-i(vin)))
let susceptance = mean(imag(-i(vin)))
let product = (omega*total_cap - susceptance)/conductance
let branch_resistance = product^2/((1 + product^2)*conductance)
let branch_cap = product/(omega*branch_resistance)

* EDGES AND PULSE
tran 10p 60n
let half = 0.5*v(vdd)
meas tran in_rise when v(in)=half rise=1
meas tran out_rise when v(en)=half rise=1
meas tran in_fall when v(in)=half fall=1
meas tran out_fall when v(en)=half fall=1
meas tran pulse_peak max v(en) from=44n to=60n
meas tran supply find v(vdd) at=44n
meas tran factor find v(hot) at=1n

let rising_delay_ns = (out_rise - in_rise)*1e9
let falling_delay_ns = (out_fall - in_fall)*1e9
let pulse_peak_pct = 100*pulse_peak/supply
let hot_delay_ns = rising_delay_ns*factor

* HAND CALCULATION
* 0.69 RC to the slow node's half point, then four gates, taken as twice the
* two gates of the falling path.
let resistance_kohm = branch_resistance/1e3
let capacitance_ff = branch_cap*1e15
let rc_delay_ns = 0.69*branch_resistance*branch_cap*1e9
let hand_delay_ns = rc_delay_ns + 2*falling_delay_ns
let delay_check_pct = 100*abs(hand_delay_ns - rising_delay_ns)/rising_delay_ns

echo "rising_delay_ns = $&rising_delay_ns"
echo "falling_delay_ns = $&falling_delay_ns"
echo "pulse_peak_pct = $&pulse_peak_pct"
echo "hot_delay_ns = $&hot_delay_ns"
echo "resistance_kohm = $&resistance_kohm"
echo "capacitance_ff = $&capacitance_ff"
echo "rc_delay_ns = $&rc_delay_ns"
echo "hand_delay_ns = $&hand_delay_ns"
echo "delay_check_pct = $&delay_check_pct"
.endc
.end
