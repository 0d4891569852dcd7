* elm_ls12_33 with every load gate 5 nm over the 10 um PCell limit: the drawing must refuse it.
* Device order: drain gate source body. lv nMOS bodies sit on the substrate, which only VSSIO taps.
.subckt elm_ls12_33 A Y YB VDD VSS VDDIO VSSIO

* input inverter on VDD
XIP AB A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN AB A VSS VSSIO sg13_lv_nmos w=0.5u l=0.13u ng=1

* latch: LATB falls with A high, LAT with A low
XQN5 LATB A VSSIO VSSIO sg13_hv_nmos w=4u l=0.45u ng=2
XQN6 LAT AB VSSIO VSSIO sg13_hv_nmos w=4u l=0.45u ng=2
XQP1 LATB LAT VDDIO VDDIO sg13_hv_pmos w=0.3u l=0.45u ng=1
XQP2 LAT LATB VDDIO VDDIO sg13_hv_pmos w=0.3u l=0.45u ng=1

* output inverters: Y follows A
XQP7 Y LATB VDDIO VDDIO sg13_hv_pmos w=2u l=0.45u ng=1
XQN7 Y LATB VSSIO VSSIO sg13_hv_nmos w=1u l=0.45u ng=1
XQP8 YB LAT VDDIO VDDIO sg13_hv_pmos w=2u l=0.45u ng=1
XQN8 YB LAT VSSIO VSSIO sg13_hv_nmos w=1u l=0.45u ng=1

* VDD detector: DET rises to VDDIO once VDD falls under about 0.4 to 0.7 V.
* The load is six 10 um pMOS in series, gated by VDD, so that it draws under 0.5 uA from VDDIO
* with VDD in range and pulls hardest once VDD is gone.
XQD1 DET VDD VSSIO VSSIO sg13_hv_nmos w=1u l=0.45u ng=1
XQD2A DET VDD DS1 VDDIO sg13_hv_pmos w=0.3u l=10.005u ng=1
XQD2B DS1 VDD DS2 VDDIO sg13_hv_pmos w=0.3u l=10.005u ng=1
XQD2C DS2 VDD DS3 VDDIO sg13_hv_pmos w=0.3u l=10.005u ng=1
XQD2D DS3 VDD DS4 VDDIO sg13_hv_pmos w=0.3u l=10.005u ng=1
XQD2E DS4 VDD DS5 VDDIO sg13_hv_pmos w=0.3u l=10.005u ng=1
XQD2F DS5 VDD VDDIO VDDIO sg13_hv_pmos w=0.3u l=10.005u ng=1

* reset: DET pulls LAT low, so QP1 lifts LATB, Y goes low and YB high
XQR1 LAT DET VSSIO VSSIO sg13_hv_nmos w=2u l=0.45u ng=1
.ends elm_ls12_33
