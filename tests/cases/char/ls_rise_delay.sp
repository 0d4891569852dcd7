elm_ls12_33: A-to-Y rise delay at tt, input slew 0.3 ns, 20 fF on each output
* A second simulation of one entry of the tt Liberty's cell_rise (A to Y), on the extracted netlist,
* which the test copies in beside this deck. The ramp takes 0.5 ns from 0 to 1.2 V, so 20 % to 80 %
* of it takes 0.3 ns. The delay runs from 0.6 V on A (half of VDD) to 1.65 V on Y (half of VDDIO).
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.include elm_ls12_33.spice

* ports in the schematic's order: A Y YB VDD VSS VDDIO VSSIO
xdut a y yb vdd vss vddio vssio elm_ls12_33
vvdd vdd 0 1.2
vvss vss 0 0
vvddio vddio 0 3.3
vvssio vssio 0 0
va a 0 pwl(0 0 2n 0 2.5n 1.2)
cy y 0 20f
cyb yb 0 20f

.control
tran 1p 12n 0 5p
meas tran t_a when v(a)=0.6 rise=1
meas tran t_y when v(y)=1.65 rise=1
let rise_delay = t_y - t_a
print rise_delay
.endc
.end
