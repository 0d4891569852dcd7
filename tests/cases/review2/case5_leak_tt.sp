review 2, case 5: off-state leakage at tt, 25 C, VDDIO 3.3 V (the corner tt), to compare
* Case: no corner of the plan is both fast and hot. This deck is the reference for
* case5_leak_ff_hot.sp: the same circuit and sweep at tt, 25 C, VDDIO 3.3 V.
* The stack stands in for the pull-up of elm_pu3st_x8 in high-Z: two sg13_hv_pmos in series,
* 520 um each in 52 fingers, gates at VDDIO, body on NWB. elm_nwbias holds NWB. PAD is swept
* 0 to VDDIO as hiz.ipad_ua does; the pull-up leaks most at PAD 0 V, where the stack holds
* all of VDDIO. Zero-volt sources split the currents:
*   stack_ipad_ua     largest abs current from the stack into PAD
*   nwbias_ipad_ua    largest abs current between elm_nwbias and PAD
*   nwbias_iddio_ua   largest abs current that elm_nwbias draws from VDDIO
* Run: the kit's ngspice .spiceinit in the working folder, PDK=ihp-sg13g2, ngspice -b DECK.
.lib cornerMOShv.lib mos_tt
.include ../../../cells/elm_nwbias.spice
.temp 25

vvddio vddio 0 3.3
vpad pad 0 0
vsk pad pstk 0
vnb pad pnb 0
vnv vddio vnwb 0
xnwb pnb nwb vnwb elm_nwbias
xqpt mid vddio vddio nwb sg13_hv_pmos w=520u l=0.45u ng=52
xqpb pstk vddio mid nwb sg13_hv_pmos w=520u l=0.45u ng=52

.control
dc vpad 0 3.3 0.01
let stack_ipad_ua = vecmax(abs(i(vsk))) * 1e6
let nwbias_ipad_ua = vecmax(abs(i(vnb))) * 1e6
let nwbias_iddio_ua = vecmax(abs(i(vnv))) * 1e6
echo "stack_ipad_ua = $&stack_ipad_ua"
echo "nwbias_ipad_ua = $&nwbias_ipad_ua"
echo "nwbias_iddio_ua = $&nwbias_iddio_ua"
.endc
.end
