* elm_nwbias: holds the pull-up's floating n-well NWB at the higher of VDDIO and PAD.
* Dhong et al. 1995, "Low-noise pull-up circuitry": the stacked pull-up pMOS sit in a floating
* n-well so that a PAD driven above VDDIO in high-Z forward-biases no drain junction.
* Hand-written: this is the circuit's specification; the layout is proved equal to it by LVS.
* Device order: drain gate source body.
.subckt elm_nwbias PAD NWB VDDIO
* QP1 ties NWB to VDDIO while PAD is low (|Vgs| = VDDIO - PAD).
XQP1 NWB PAD VDDIO NWB sg13_hv_pmos w=20u l=0.45u ng=4
* QP2 ties NWB to PAD while PAD is above VDDIO (|Vgs| = PAD - VDDIO).
XQP2 NWB VDDIO PAD NWB sg13_hv_pmos w=20u l=0.45u ng=4
.ends elm_nwbias
