review 2, case 1: after VDD falls with A high, does a plain level shifter hold Y high?
* Case: ls.hold_v was defined with A low before VDD falls. With A high, Y is high; as VDD goes
* to 0 V both pull-downs QN5 and QN6 turn off and the cross-coupled QP1, QP2 keep the last state,
* so Y stays at VDDIO. The plan requires Y to settle low. A reader should see y_before_v near
* 3.3 V (Y was high) and, if the case holds, hold_v also near 3.3 V, far above the ls_hold
* limit of 0.3 V.
* The smallest level shifter of the plan's form stands in for elm_ls12_33: sg13_hv_pmos QP1, QP2
* cross-coupled on VDDIO over sg13_hv_nmos QN5 (gate A) and QN6 (gate AB), with AB from an
* sg13_lv inverter on VDD. A is tied to VDD because the core gate that drives A high goes
* down with VDD. Nothing resets the latch: that is the circuit the case is about.
* Run: the kit's ngspice .spiceinit in the working folder, PDK=ihp-sg13g2, ngspice -b DECK.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 25

vvddio vddio 0 3.3
* VDD 1.2 V, then down to 0 V in 1 us, then held at 0 V for 100 us so that leakage can act.
vvdd vdd 0 pwl(0 1.2 1u 1.2 2u 0 102u 0)
* AB is low while A is high and stays low as VDD falls: its inverter has no supply to lift it.
xmpi ab vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xmni ab vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u
xqn5 yb vdd 0 0 sg13_hv_nmos w=4u l=0.45u
xqn6 y ab 0 0 sg13_hv_nmos w=4u l=0.45u
xqp1 yb y vddio vddio sg13_hv_pmos w=1u l=0.45u
xqp2 y yb vddio vddio sg13_hv_pmos w=1u l=0.45u
* About one predriver gate on each output, so a leakage current moves the node at a real rate.
cy y 0 20f
cyb yb 0 20f

.control
tran 10n 102u
meas tran y_before_v find v(y) at=1u
meas tran y_after_v find v(y) at=102u
let hold_v = (y_after_v + abs(y_after_v)) / 2
echo "hold_v = $&hold_v"
.endc
.end
