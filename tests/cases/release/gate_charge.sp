elm_pd2dio_x8 release by hand: QN1's gate charge from VDDIO to gate_low, and I3N's current over it
* The test puts the corner's models, .temp and the parameters vddio, gate_low and the sizes of QN1
* and I3N (from the schematic) after the title line. QN1's gate is ramped down in 10 ns with PAD held
* at VDDIO/2, slowly enough that the gate current is only the charge it gives up. I3N's drain is then
* swept over the same range with its gate at VDDIO, in 1 mV steps, so the samples' mean is the mean
* over the gate's swing.
xqn1 pad gate1 0 0 sg13_hv_nmos w={w_qn1} l={l_qn1} ng={ng_qn1}
vpad pad 0 {vddio / 2}
vgate gate1 0 pwl(0 {vddio} 1n {vddio} 11n {gate_low} 12n {gate_low})
xi3n drain node1b 0 0 sg13_hv_nmos w={w_i3n} l={l_i3n} ng={ng_i3n}
vdrain drain 0 {vddio}
vnode1b node1b 0 {vddio}
.csparam vddio_v = {vddio}
.csparam gate_low_v = {gate_low}

.control
tran 10p 12n
meas tran given integ i(vgate) from=1n to=11n
let gate_charge = given
print gate_charge
dc vdrain $&gate_low_v $&vddio_v 1m
let i3n_mean = mean(-i(vdrain))
print i3n_mean
.endc
.end
