* elm_pu3st_x8 without its mode pin SL, for the port check of elm char
.subckt elm_pu3st_x8 UPB PAD NWB VDDIO VSSIO
RPAD PAD VSSIO 1G
.ends elm_pu3st_x8
