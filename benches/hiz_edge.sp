elm_pd2dio_x8: PAD current after a bus edge in high-Z
xdut dn pad nwb vddio_chip vssio_chip elm_pd2dio_x8

* package: 0.2 ohm and 5 nH from each pad to the board
rpad pad pad_pkg 0.2
lpad pad_pkg load 5n
rvddio vddio_chip vddio_pkg 0.2
lvddio vddio_pkg vddio_board 5n
rvssio vssio_chip vssio_pkg 0.2
lvssio vssio_pkg 0 5n

* board: DN held off; a bus drives the load node 0 to 3.6 V in 2 ns through 25 ohm
vdn dn 0 0
vvddio vddio_board 0 0
vbus bus 0 pwl(0 0 1n 0 3n 3.6)
rbus bus load 25

* Every node gets 1 Tohm to ground, because with PAD at 0 V node 8 is held by leakage alone and the
* operating point can fail over to a transient start at -40 C.
.option rshunt=1e12

* NWB is held at max(on-chip VDDIO, PAD) by an ideal source, which stands in for elm_nwbias.
bnwb nwb 0 v = max(v(vddio_chip), v(pad))

.control
set wr_singlescale
set wr_vecnames

* Run each VDDIO leg twice: the 2 ns edge, then a 200 ns ramp whose charge is PAD's own capacitance.
* Both runs end at 201 ns, so that PAD's leakage adds about as much to each.
alter vvddio dc = 0
tran 20p 201n 0 100p
wrdata hiz_edge_0v.dat v(pad) v(xdut.node4) i(lpad)
alter @vbus[pwl] = [ 0 0 1n 0 201n 3.6 ]
tran 20p 201n 0 1n
wrdata hiz_ramp_0v.dat v(pad) i(lpad)

alter @vbus[pwl] = [ 0 0 1n 0 3n 3.6 ]
alter vvddio dc = 2.8
tran 20p 201n 0 100p
wrdata hiz_edge_2v8.dat v(pad) v(xdut.node4) i(lpad)
alter @vbus[pwl] = [ 0 0 1n 0 201n 3.6 ]
tran 20p 201n 0 1n
wrdata hiz_ramp_2v8.dat v(pad) i(lpad)
.endc
.end
