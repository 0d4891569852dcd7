elm_pu3st_x8: PAD pulled up into a packaged load, in swing-limit mode, then let go against VDDIO/2
xdut upb sl pad nwb vddio_chip vssio_chip elm_pu3st_x8
xnwb pad nwb vddio_chip elm_nwbias

* package: 0.2 ohm and 5 nH from each pad to the board
rpad pad pad_pkg 0.2
lpad pad_pkg load 5n
rvddio vddio_chip vddio_pkg 0.2
lvddio vddio_pkg vddio_board 5n
rvssio vssio_chip vssio_pkg 0.2
lvssio vssio_pkg 0 5n

* board: the load, or in the release run a source that holds it at VDDIO/2
.param release = 0
cload load 0 {cload}
rhold load hold {release > 0.5 ? 1m : 1T}
vhold hold 0 {vddio / 2}
vvddio vddio_board 0 {vddio}

* SL is static: low for the rise and the release, high for the swing-limit run
.param swing_limit = 0
vsl sl 0 {swing_limit > 0.5 ? vddio : 0}

* UPB falls at 1 ns, 0.3 ns from 80 to 20 %, so activation is at 1.25 ns; in the release run it rises
.param upb_from = {release > 0.5 ? 0 : vddio}
vupb upb 0 pwl(0 {upb_from} 1n {upb_from} 1.5n {vddio - upb_from})

* The load starts at 0 V. Keep .ic without uic: the operating point then settles every other node.
.ic v(load)={release > 0.5 ? vddio / 2 : 0}

* window: 60 ns after activation up to 50 pF, 120 ns above; the release run takes 30 ns
.param window = {cload > 50.5p ? 120n : 60n}
.csparam window_s = {window}

.control
set wr_singlescale
set wr_vecnames
let stop = 1.25n + window_s
tran 10p $&stop 0 50p
wrdata pullup.dat v(upb) v(load) v(pad) v(vddio_chip) v(vssio_chip) v(vddio_board) v(xdut.vpg) v(nwb)
echo "window_s = $&window_s" > pullup.window

* Repeat the rise in swing-limit mode
alterparam swing_limit = 1
reset
tran 10p $&stop 0 50p
wrdata pullup_sl.dat v(upb) v(load) v(vddio_board)

* Run the release with PAD held at VDDIO/2 through the package, UPB rising
alterparam swing_limit = 0
alterparam release = 1
reset
tran 10p 31.25n 0 50p
wrdata pullup_release.dat v(upb) i(lpad)
.endc
.end
