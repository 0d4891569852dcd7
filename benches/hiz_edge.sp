elm_pd2dio_x8 and elm_pu3st_x8: PAD current after a bus edge in high-Z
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

* board: DN held off, UPB on VDDIO and SL on VSSIO; a bus for each cell drives its load node 0 to
* 3.6 V in 2 ns through 25 ohm, the pull-down's first
vdn dn 0 0
vvddio vddio_board 0 0
vbus bus 0 pwl(0 0 1n 0 3n 3.6)
rbus bus load 25
vbus_pu bus_pu 0 pwl(0 0 1n 0)
rbus_pu bus_pu load_pu 25

* Every node gets 1 Tohm to ground, because with PAD at 0 V node 8 is held by leakage alone and the
* operating point can fail over to a transient start at -40 C.
.option rshunt=1e12

* NWB is held at max(on-chip VDDIO, PAD) by an ideal source, which stands in for elm_nwbias.
* The pull-up has its own elm_nwbias, whose current flows in its PAD.
bnwb nwb 0 v = max(v(vddio_chip), v(pad))

.control
set wr_singlescale
set wr_vecnames

* Run each cell's edge on its own, the other's bus held at 0 V, so that neither cell's steps or
* convergence move the other's figures. Run each edge twice: the 2 ns edge, then a 200 ns ramp whose
* charge is PAD's own capacitance. Both runs end at 201 ns, so that PAD's leakage adds about as much
* to each.
* pull-down at VDDIO 0 V
alter vvddio dc = 0
tran 20p 201n 0 100p
wrdata hiz_edge_0v.dat v(pad) v(xdut.node4) i(lpad)
alter @vbus[pwl] = [ 0 0 1n 0 201n 3.6 ]
tran 20p 201n 0 1n
wrdata hiz_ramp_0v.dat v(pad) i(lpad)

* pull-up at VDDIO 0 V
alter @vbus[pwl] = [ 0 0 1n 0 ]
alter @vbus_pu[pwl] = [ 0 0 1n 0 3n 3.6 ]
tran 20p 201n 0 100p
wrdata hiz_edge_pu_0v.dat v(pad_pu) v(xdut_pu.vpg) v(nwb_pu) i(lpad_pu)
alter @vbus_pu[pwl] = [ 0 0 1n 0 201n 3.6 ]
tran 20p 201n 0 1n
wrdata hiz_ramp_pu_0v.dat v(pad_pu) i(lpad_pu)

* pull-down at VDDIO 2.8 V
alter vvddio dc = 2.8
alter @vbus[pwl] = [ 0 0 1n 0 3n 3.6 ]
alter @vbus_pu[pwl] = [ 0 0 1n 0 ]
tran 20p 201n 0 100p
wrdata hiz_edge_2v8.dat v(pad) v(xdut.node4) i(lpad)
alter @vbus[pwl] = [ 0 0 1n 0 201n 3.6 ]
tran 20p 201n 0 1n
wrdata hiz_ramp_2v8.dat v(pad) i(lpad)

* pull-up at VDDIO 2.8 V
alter @vbus[pwl] = [ 0 0 1n 0 ]
alter @vbus_pu[pwl] = [ 0 0 1n 0 3n 3.6 ]
tran 20p 201n 0 100p
wrdata hiz_edge_pu_2v8.dat v(pad_pu) v(xdut_pu.vpg) v(nwb_pu) i(lpad_pu)
alter @vbus_pu[pwl] = [ 0 0 1n 0 201n 3.6 ]
tran 20p 201n 0 1n
wrdata hiz_ramp_pu_2v8.dat v(pad_pu) i(lpad_pu)
.endc
.end
