.subckt elm_dev_rppd A B SUB
XR1 A B SUB rppd w=0.5u l=17u b=0
.ends
