elm_pd2dio_x8 and elm_pu3st_x8: PAD leakage in high-Z over a PAD sweep
xdut dn pad nwb vddio_chip vssio_chip elm_pd2dio_x8
xdut_pu vddio_pu_chip vssio_pu_chip pad_pu nwb_pu vddio_pu_chip vssio_pu_chip elm_pu3st_x8
xnwb_pu pad_pu nwb_pu vddio_pu_chip elm_nwbias

* package: 0.2 ohm and 5 nH from each pad to the board, for each cell
rpad pad pad_pkg 0.2
lpad pad_pkg load 5n
rvddio vddio_chip vddio_pkg 0.2
lvddio vddio_pkg vddio_board 5n
rvssio vssio_chip vssio_pkg 0.2
lvssio vssio_pkg 0 5n
rpad_pu pad_pu pad_pu_pkg 0.2
lpad_pu pad_pu_pkg load_pu 5n
rvddio_pu vddio_pu_chip vddio_pu_pkg 0.2
lvddio_pu vddio_pu_pkg vddio_board 5n
rvssio_pu vssio_pu_chip vssio_pu_pkg 0.2
lvssio_pu vssio_pu_pkg 0 5n

* board: DN held off, UPB on VDDIO and SL on VSSIO; each PAD goes 0 to 3.6 V and back as its sweep
* runs 0 to 7.2 V
vdn dn 0 0
vvddio vddio_board 0 {vddio}
vsweep sweep 0 0
bload load_source 0 v = 3.6 - abs(v(sweep) - 3.6)
vload load_source load 0
vsweep_pu sweep_pu 0 0
bload_pu load_pu_source 0 v = 3.6 - abs(v(sweep_pu) - 3.6)
vload_pu load_pu_source load_pu 0

* Every node gets 1 Tohm to ground. With PAD near 0 V node 8 is held by leakage alone, and at -40 C
* the operating point then fails over to a transient start, whose jump reads as a false PAD current
* (0.08 uA at ls_worst). The shunts on PAD's three nodes add about 10 pA at 3.6 V.
.option rshunt=1e12

* gmin a tenth of its default: at -40 C with VDDIO at 0 V the pull-up's VDDIO logic floats on leakage
* alone, and with the default the operating point of the sweep's first point fails even over a
* transient start (tt_cold)
.option gmin=1e-13

* NWB is held at max(on-chip VDDIO, PAD) by an ideal source, which stands in for elm_nwbias.
* The well's own current therefore flows in this source and not in PAD. The pull-up has its own
* elm_nwbias, whose current flows in its PAD.
bnwb nwb 0 v = max(v(vddio_chip), v(pad))

.control
* One sweep carries PAD up and down, so a latch keeps its state between the two halves. Each cell is
* swept on its own with the other's PAD at 0 V: a shared sweep lets the pull-up's convergence at
* VDDIO 0 V (its nodes held by leakage alone) put a false 0.02 uA into the pull-down's figure at tt.
* Keep each leg's figures in variables, because a vector lives only in the plot of its own sweep.
dc vsweep 0 7.2 0.01
let leg_ua = 1e6 * vecmax(abs(i(vload)))
set pd_corner_ua = $&leg_ua
dc vsweep_pu 0 7.2 0.01
let leg_ua = 1e6 * vecmax(abs(i(vload_pu)))
set pu_corner_ua = $&leg_ua
alter vvddio dc = 2.8
dc vsweep 0 7.2 0.01
let leg_ua = 1e6 * vecmax(abs(i(vload)))
set pd_low_ua = $&leg_ua
dc vsweep_pu 0 7.2 0.01
let leg_ua = 1e6 * vecmax(abs(i(vload_pu)))
set pu_low_ua = $&leg_ua
alter vvddio dc = 0
dc vsweep 0 7.2 0.01
let leg_ua = 1e6 * vecmax(abs(i(vload)))
set pd_off_ua = $&leg_ua
dc vsweep_pu 0 7.2 0.01
let pu_off_ua = 1e6 * vecmax(abs(i(vload_pu)))

* Take each cell's worst leg, then the worse cell; max(a, b) is (a + b + abs(a - b)) / 2
let pd_worst = ($pd_corner_ua + $pd_low_ua + abs($pd_corner_ua - $pd_low_ua)) / 2
let ipad_pd_ua = (pd_worst + $pd_off_ua + abs(pd_worst - $pd_off_ua)) / 2
let pu_worst = ($pu_corner_ua + $pu_low_ua + abs($pu_corner_ua - $pu_low_ua)) / 2
let ipad_pu_ua = (pu_worst + pu_off_ua + abs(pu_worst - pu_off_ua)) / 2
let ipad_ua = (ipad_pd_ua + ipad_pu_ua + abs(ipad_pd_ua - ipad_pu_ua)) / 2
echo "ipad_ua = $&ipad_ua"
echo "ipad_pd_ua = $&ipad_pd_ua"
echo "ipad_pu_ua = $&ipad_pu_ua"
echo "ipad_pd_corner_ua = $pd_corner_ua"
echo "ipad_pd_2v8_ua = $pd_low_ua"
echo "ipad_pd_0v_ua = $pd_off_ua"
echo "ipad_pu_corner_ua = $pu_corner_ua"
echo "ipad_pu_2v8_ua = $pu_low_ua"
echo "ipad_pu_0v_ua = $&pu_off_ua"
.endc
.end
