elm_pd2dio_x8 release by hand: QN1's gate level for 1 mA with PAD at VDDIO/2
* The test puts the corner's models, .temp and the parameters vddio, w_qn1, l_qn1 and ng_qn1
* (from the schematic) after the title line.
xqn1 pad gate1 0 0 sg13_hv_nmos w={w_qn1} l={l_qn1} ng={ng_qn1}
vpad pad 0 {vddio / 2}
vgate gate1 0 0
.csparam vddio_v = {vddio}

.control
dc vgate 0 $&vddio_v 1m
let sink = -i(vpad)
meas dc level find v(gate1) when sink=1m
let gate_at_1ma = level
print gate_at_1ma
.endc
.end
