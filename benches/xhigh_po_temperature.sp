xhigh_po resistance and nfet current against temperature
* The nfet shows that the temperature reaches the models. The resistor is 15
* squares of 0.35 um poly, the nominal non-overlap resistor of the plan.

V_RESISTOR top 0 0.9
X_RESISTOR top 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5.25
V_DRAIN drain 0 0.9
X_NFET drain drain 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.control
set num_threads=1

* COLD, -40 C
set temp = -40
op
let resistance_cold = 0.9/abs(i(v_resistor))
let current_cold = abs(i(v_drain))*1e6
echo "resistance_cold_ohm = $&resistance_cold"
echo "nfet_cold_ua = $&current_cold"

* ROOM, 27 C
set temp = 27
op
let resistance_room = 0.9/abs(i(v_resistor))
let current_room = abs(i(v_drain))*1e6
echo "resistance_room_ohm = $&resistance_room"
echo "nfet_room_ua = $&current_room"

* HOT, 125 C
set temp = 125
op
let resistance_hot = 0.9/abs(i(v_resistor))
let current_hot = abs(i(v_drain))*1e6
echo "resistance_hot_ohm = $&resistance_hot"
echo "nfet_hot_ua = $&current_hot"

.endc
.end
