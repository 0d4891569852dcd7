review 2, case 4: how large is the VDDIO bounce when the whole pull-up turns on at once?
* Case: the plan has a bounce figure for VSSIO on the fall but none for VDDIO on the rise. The
* review's estimate is a hand calculation: 60 mA reached in 0.5 ns through the 5 nH VDDIO lead
* gives L di/dt = 5 nH x 60 mA / 0.5 ns = 0.6 V. This deck only checks the 60 mA: the current
* of a 2 x 520 um stack fully on, PAD still at 0 V (the load holds it there at the edge), at
* ff, -40 C, VDDIO 3.6 V, the strongest corner. bounce_v repeats the hand calculation with it
* (0.5 ns is the review's assumed turn-on time, not a simulated one). A reader should see
* ipk_ma near 60 and bounce_v near 0.6 if the case holds; the row it argues for is 0.4 V.
* The stack stands in for elm_pu3st_x8 with all stages on: two sg13_hv_pmos in series,
* 520 um each in 52 fingers, gates at VSSIO, body on NWB held by elm_nwbias.
* Run: the kit's ngspice .spiceinit in the working folder, PDK=ihp-sg13g2, ngspice -b DECK.
.lib cornerMOShv.lib mos_ff
.include ../../../cells/elm_nwbias.spice
.temp -40

vvddio vddio 0 3.6
vpad pad 0 0
xnwb pad nwb vddio elm_nwbias
xqpt mid 0 vddio nwb sg13_hv_pmos w=520u l=0.45u ng=52
xqpb pad 0 mid nwb sg13_hv_pmos w=520u l=0.45u ng=52

.control
op
let ipk_ma = i(vpad) * 1000
let bounce_v = 5e-9 * (ipk_ma / 1000) / 0.5e-9
echo "ipk_ma = $&ipk_ma"
echo "bounce_v = $&bounce_v"
.endc
.end
