* Sizes in every form the schematic reader takes: scale factors, bare metres, continuation lines,
* .param names and expressions, spaces round '=', and an inline comment.
.param wbase=2u
.subckt units A B VDD VSS
XM1 B A VSS VSS sg13_lv_nmos w=1u l=130n ng=1
XM2 B A VDD VDD sg13_lv_pmos
+ w=2e-06 l=1.3e-07
+ ng=2 m=3
XQ3 B A VSS VSS sg13_hv_nmos w = 20um l = 0.45u ng = 4 $ spaces round '='
.param lq=0.5u
XQ4 B A VDD VDD sg13_hv_pmos w={2*wbase} l=lq ng=2
XQ5 B A VDD VDD sg13_hv_pmos w=9.9m l=0.45u ng=1980
.ends units
.subckt other A
XM9 A A A A sg13_lv_nmos w=1u l=0.13u
.ends
