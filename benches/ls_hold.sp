elm_ls12_33: Y's level after VDD is lost, and while VDDIO rises with VDD at 0 V
* Figure: ls_hold.hold_v = max(0, highest Y) from 10 us to 20 us after the event, over three cases:
* VDD falls from the corner's VDD to 0 V in 1 us with A high (A rides on VDD, as the core gate that drives
* it goes down with VDD) and with A low; and VDDIO ramps 0 to the corner's VDDIO in 1 us while VDD is 0 V.
* A latch that keeps its last state reads VDDIO here; the ls_hold row's limit is 0.3 V.
* y_set_v is Y just before VDD falls in the A-high case: it shows the latch was set.

* A high, then VDD falls
xhigh vdd yhigh ybhigh vdd 0 vddio 0 elm_ls12_33
* A low, then VDD falls
xlow 0 ylow yblow vdd 0 vddio 0 elm_ls12_33
* VDD at 0 V, VDDIO rises
xrise 0 yrise ybrise 0 0 vddior 0 elm_ls12_33

* about one predriver gate on each output
chigh yhigh 0 20f
clow ylow 0 20f
crise yrise 0 20f
cbhigh ybhigh 0 20f
cblow yblow 0 20f
cbrise ybrise 0 20f

vvdd vdd 0 pwl(0 {vdd} 2u {vdd} 3u 0)
vvddio vddio 0 {vddio}
vvddior vddior 0 pwl(0 0 2u 0 3u {vddio})

.control
tran 10n 23u
meas tran y_set_v find v(yhigh) at=1.9u
meas tran high_v max v(yhigh) from=13u to=23u
meas tran low_v max v(ylow) from=13u to=23u
meas tran rise_v max v(yrise) from=13u to=23u
* worst of the three, clamped at 0: a level a few microvolts under ground is no margin
let worst = (high_v + low_v + abs(high_v - low_v)) / 2
let worst = (worst + rise_v + abs(worst - rise_v)) / 2
let hold_v = (worst + abs(worst)) / 2
echo "hold_v = $&hold_v"
echo "y_set_v = $&y_set_v"
.endc
.end
