elm_nwbias: n-well deficit over a PAD sweep at VDDIO 2.8 V and 0 V
* Figure: nwbias.deficit_v = max(0, largest max(VDDIO, PAD) - NWB), PAD swept 0 to 3.6 V at
* VDDIO 2.8 V and at VDDIO 0 V, the worse of the two. A well below the higher rail forward-biases
* the p+ junctions of the pull-up ("Low-noise pull-up circuitry"). A well tied to VDDIO reads
* 0.8 V on the 2.8 V leg and 3.6 V on the 0 V leg; the nwell row's limit is 0.3 V.
* This bench sets VDDIO itself: the corner's .param vddio is not the definition's two points.

xdut pad nwb vddio elm_nwbias

* The definition is static, so a DC sweep is the simplest honest form. NWB gets no added element:
* a capacitance carries no current in DC, and a resistor to ground would pull the node to a value
* of our choosing. The cell's own devices set NWB through their junction and channel leakage,
* which the kit's PSP models hold. The well's junction to the substrate is left out: the kit has
* no NWell-to-substrate diode model, and its dantenna model (an n+ antenna diode fitted in
* reverse) made the operating point fail in this deck at tt.
vpad pad 0 0
* VDDIO 0 V is a rail switched off and held low by the board, not a floating node.
vvddio vddio 0 0

.control
* The inner sweep is PAD; the outer one takes VDDIO to 0 V and then 2.8 V, so one run holds both.
* A 10 mV step resolves the crossover at PAD = VDDIO, where both devices have |Vgs| near 0 and
* only subthreshold current holds NWB: the figure stands only while the well's own load (leakage,
* or charge when PAD moves) is far below that current. The pull-up's well is not in this cell.
dc vpad 0 3.6 0.01 vvddio 0 2.8 2.8
* max(a, b) as (a + b + |a - b|) / 2: the control language has no element-wise max.
let hi = (v(pad) + v(vddio) + abs(v(pad) - v(vddio))) / 2
let worst = vecmax(hi - v(nwb))
* Clamped at 0 so that a well above both rails never reads as a negative margin.
let deficit_v = (worst + abs(worst)) / 2
echo "deficit_v = $&deficit_v"
.endc
.end
