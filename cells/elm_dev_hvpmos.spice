.subckt elm_dev_hvpmos D G S B
XM1 D G S B sg13_hv_pmos w=4u l=0.45u ng=2
.ends
