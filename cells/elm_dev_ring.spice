.subckt elm_dev_ring D G S B
XM1 D G S B sg13_hv_nmos w=3u l=0.5u ng=1
.ends
