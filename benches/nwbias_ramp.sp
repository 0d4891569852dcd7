elm_nwbias: n-well lag while PAD ramps, with the pull-up's well on NWB
* Figure: nwbias_ramp.deficit_v = max(0, largest max(VDDIO, PAD) - NWB) while PAD ramps 0 to 3.6 V
* in 1 us, holds, and falls back, at VDDIO 2.8 V and at VDDIO 0 V; the worse of the two.
* The question: does the cell hold NWB within 0.3 V when PAD moves and the well has a load? The DC
* sweep (benches/nwbias.sp) cannot see this: at PAD near VDDIO both QP1 and QP2 have |Vgs| near 0,
* so only subthreshold current moves NWB, and in DC nothing needs moving.
* The well's load: 1 pF to ground, an estimate of the NWell and p+ junctions of a pull-up of about
* 2 x 880 um (second review, case 3), to be replaced by the drawn pull-up's extracted well.

xdut pad nwb vddio elm_nwbias
cwell nwb 0 1p
vpad pad 0 pwl(0 0 1u 3.6 2u 3.6 3u 0)
vvddio vddio 0 {vio}
* Starts from the DC point: the well sits where the cell holds it before PAD moves.
.param vio = 2.8

.control
* 1 ns steps over 3 us: the ramp moves 3.6 mV a step, far finer than the 0.3 V limit.
tran 1n 3u
let hi = (v(pad) + v(vddio) + abs(v(pad) - v(vddio))) / 2
let worst28 = vecmax(hi - v(nwb))
* A shell variable carries the first run's figure into the second run's plot.
set w28 = $&worst28
alterparam vio = 0
reset
tran 1n 3u
let hi = (v(pad) + v(vddio) + abs(v(pad) - v(vddio))) / 2
let worst0 = vecmax(hi - v(nwb))
let worst = ($w28 + worst0 + abs($w28 - worst0)) / 2
* Clamped at 0 so that a well above both rails never reads as a negative margin.
let deficit_v = (worst + abs(worst)) / 2
echo "deficit_v = $&deficit_v"
.endc
.end
