* A device line whose length is no number: the reader must refuse it, never skip it.
.subckt garbled A B
XM1 B A 0 0 sg13_lv_nmos w=1u l=abc
.ends
.subckt nolength A B
XM1 B A 0 0 sg13_lv_nmos w=1u
.ends
.subckt nounit A B
XM1 B A 0 0 sg13_lv_nmos w=1 l=0.13u
.ends
.subckt justover A B
XM1 B A 0 0 sg13_hv_pmos w=0.00101 l=0.45u
.ends
.subckt stray A B
this line is no device
.ends
.subckt order A B
XM1 B A w=1u 0 0 sg13_lv_nmos l=0.13u
.ends
.subckt fingers A B
XM1 B A 0 0 sg13_lv_nmos w=1u l=0.13u ng=1.5
.ends
.subckt twice A B
XM1 B A 0 0 sg13_lv_nmos w=1u l=0.13u
XM1 B A 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
.subckt open A B
XM1 B A 0 0 sg13_lv_nmos w=1u l=0.13u
