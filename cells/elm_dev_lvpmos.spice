.subckt elm_dev_lvpmos D G S B
XM1 D G S B sg13_lv_pmos w=1u l=0.13u ng=2
.ends
