* elm_pu3st_x8: three-stage stacked-pMOS pull-up with swing-limit mode
* After Figures 7 and 8 of Dhong et al., "Low-noise pull-up circuitry": each stage is two stacked
* pMOS in the floating well NWB; the top devices QP1X to QP3X share node A and node 11, the bottom
* devices QP1 to QP3 turn on in sequence. In swing-limit mode (SL high) QP1Y shorts node A to node 11,
* so the top devices form a diode and PAD stops near VDDIO - abs(Vtp). The gate drivers sit on VPG,
* which follows max(VDDIO, PAD) in high-Z, so that a PAD driven above VDDIO turns no stack device on.
* Hand-written: this is the circuit's specification; the layout is proved equal to it by LVS.
* Device order: drain gate source body.
.subckt elm_pu3st_x8 UPB SL PAD NWB VDDIO VSSIO
.param w_top1=220u w_top2=440u w_top3=1100u w_st1=100u w_st2=220u w_st3=1000u l_ramp1=5u l_ramp2=2.5u l_ramp3=1.5u

* VDDIO logic: drive enable, its buffer, SL's inverse and the swing-limit keeper's enable
XI1P drive_io UPB VDDIO VDDIO sg13_hv_pmos w=16u l=0.45u ng=2
XI1N drive_io UPB VSSIO VSSIO sg13_hv_nmos w=8u l=0.45u ng=1
* drive_io is held low from VPG as well: with VDDIO at 0 V it floats, and a bus edge couples it up
* through the release pMOS until QN5 turns the stage on
XI1H drive_io gateoff VSSIO VSSIO sg13_hv_nmos w=2u l=0.45u ng=1
XI2P off_io drive_io VDDIO VDDIO sg13_hv_pmos w=8u l=0.45u ng=1
XI2N off_io drive_io VSSIO VSSIO sg13_hv_nmos w=4u l=0.45u ng=1
XI3P slb SL VDDIO VDDIO sg13_hv_pmos w=1u l=0.45u ng=1
XI3N slb SL VSSIO VSSIO sg13_hv_nmos w=0.5u l=0.45u ng=1
XK1P keep1 UPB VDDIO VDDIO sg13_hv_pmos w=1u l=0.45u ng=1
XK2P keep slb keep1 VDDIO sg13_hv_pmos w=1u l=0.45u ng=1
XK1N keep UPB VSSIO VSSIO sg13_hv_nmos w=0.5u l=0.45u ng=1
XK2N keep slb VSSIO VSSIO sg13_hv_nmos w=0.5u l=0.45u ng=1
* keep is held low from VPG as well: with VDDIO at 0 V the NOR floats and a bus edge couples it up
XK3N keep gateoff VSSIO VSSIO sg13_hv_nmos w=0.5u l=0.45u ng=1

* VPG: max(VDDIO, PAD) in high-Z, tied to VDDIO by QPV while the stage drives and until it has let go
XQPD VPG PAD VDDIO VPG sg13_hv_pmos w=4u l=0.45u ng=1
XQPS VPG VDDIO PAD VPG sg13_hv_pmos w=80u l=0.45u ng=8
XQPV VPG tieb VDDIO VPG sg13_hv_pmos w=160u l=0.45u ng=16

* level shifter onto VPG: gateoff at VPG in high-Z, 0 while driving
XQN5 gateoff drive_io VSSIO VSSIO sg13_hv_nmos w=16u l=0.45u ng=2
XQN6 gateon off_io VSSIO VSSIO sg13_hv_nmos w=8u l=0.45u ng=1
XQP5 gateoff gateon VPG VPG sg13_hv_pmos w=8u l=0.45u ng=1
XQP6 gateon gateoff VPG VPG sg13_hv_pmos w=2u l=0.45u ng=1

* hold without VDDIO: QP9 lifts gateoff to VPG and QN9 holds gateon low
XQP9 gateoff VDDIO VPG VPG sg13_hv_pmos w=8u l=0.45u ng=1
XQN9 gateon gateoff VSSIO VSSIO sg13_hv_nmos w=0.5u l=0.45u ng=1

* drive: VPG while driving
XI4P drive gateoff VPG VPG sg13_hv_pmos w=32u l=0.45u ng=4
XI4N drive gateoff VSSIO VSSIO sg13_hv_nmos w=32u l=0.45u ng=4

* staging chain on VPG: long-channel inverters set the delay, wide ones drive the NAND inputs
XD1P delay1 drive VPG VPG sg13_hv_pmos w=1u l=1.5u ng=1
XD1N delay1 drive VSSIO VSSIO sg13_hv_nmos w=0.5u l=1.5u ng=1
XD2P delay2 delay1 VPG VPG sg13_hv_pmos w=4u l=0.45u ng=1
XD2N delay2 delay1 VSSIO VSSIO sg13_hv_nmos w=2u l=0.45u ng=1
XD3P delay3 delay2 VPG VPG sg13_hv_pmos w=1u l=1.5u ng=1
XD3N delay3 delay2 VSSIO VSSIO sg13_hv_nmos w=0.5u l=1.5u ng=1
XD4P delay4 delay3 VPG VPG sg13_hv_pmos w=8u l=0.45u ng=1
XD4N delay4 delay3 VSSIO VSSIO sg13_hv_nmos w=4u l=0.45u ng=1
XD5P delay5 delay4 VPG VPG sg13_hv_pmos w=1u l=1.5u ng=1
XD5N delay5 delay4 VSSIO VSSIO sg13_hv_nmos w=0.5u l=1.5u ng=1
XD6P delay6 delay5 VPG VPG sg13_hv_pmos w=1u l=1.5u ng=1
XD6N delay6 delay5 VSSIO VSSIO sg13_hv_nmos w=0.5u l=1.5u ng=1

* tieb: QPV turns on with drive and off only once delay6 has fallen after a release
XT1P tiebm drive VPG VPG sg13_hv_pmos w=4u l=0.45u ng=1
XT2P tieb delay6 tiebm VPG sg13_hv_pmos w=4u l=0.45u ng=1
XT1N tieb drive VSSIO VSSIO sg13_hv_nmos w=2u l=0.45u ng=1
XT2N tieb delay6 VSSIO VSSIO sg13_hv_nmos w=2u l=0.45u ng=1
* QP9's twin for tieb: with VDDIO at 0 V, QPV must not join a rising VPG to the unpowered VDDIO
XT4P tieb VDDIO VPG VPG sg13_hv_pmos w=4u l=0.45u ng=1

* node 11 in high-Z: QPM holds it at VDDIO while PAD is low, QPN at PAD once PAD is a threshold
* above VDDIO or VDDIO is at 0 V, and near PAD = VDDIO it floats between the two stacked devices
XQPM node11 PAD VDDIO NWB sg13_hv_pmos w=2u l=0.45u ng=1
XQPN node11 VDDIO PAD NWB sg13_hv_pmos w=10u l=0.45u ng=1

* node A: low while driving, VPG in high-Z; left to QP1Y in swing-limit mode
XIAP nodeA drive VPG VPG sg13_hv_pmos w=40u l=0.45u ng=4
XIAN nodeA drive nodeAn VSSIO sg13_hv_nmos w=20u l=0.45u ng=2
XIASN nodeAn slb VSSIO VSSIO sg13_hv_nmos w=20u l=0.45u ng=2

* bottom gates: all rise at once on release; each falls in its turn through its rhigh ramp, so that
* PAD's slew is set by the ramp and the bottom device's Miller charge
XG1P gate1 drive VPG VPG sg13_hv_pmos w=20u l=0.45u ng=2
XRG1 gate1 gate1r VSSIO rhigh w=0.5u l={l_ramp1} b=0
XG1N gate1r drive VSSIO VSSIO sg13_hv_nmos w=4u l=0.45u ng=1
XG2PA gate2 drive VPG VPG sg13_hv_pmos w=20u l=0.45u ng=2
XG2PB gate2 delay2 VPG VPG sg13_hv_pmos w=20u l=0.45u ng=2
XRG2 gate2 gate2r VSSIO rhigh w=0.5u l={l_ramp2} b=0
XG2NA gate2r drive gate2n VSSIO sg13_hv_nmos w=8u l=0.45u ng=1
XG2NB gate2n delay2 VSSIO VSSIO sg13_hv_nmos w=8u l=0.45u ng=1
XG3PA gate3 drive VPG VPG sg13_hv_pmos w=40u l=0.45u ng=4
XG3PB gate3 delay4 VPG VPG sg13_hv_pmos w=40u l=0.45u ng=4
XRG3 gate3 gate3r VSSIO rhigh w=0.5u l={l_ramp3} b=0
XG3NA gate3r drive gate3n VSSIO sg13_hv_nmos w=8u l=0.45u ng=1
XG3NB gate3n delay4 VSSIO VSSIO sg13_hv_nmos w=8u l=0.45u ng=1

* release: drive_io turns the bottom devices off one inverter after UPB, ahead of the shifter. It is
* safe on VPG, because drive_io is low (the pMOS on) only when the gates belong at VPG, and at VDDIO
* (off) only while VPG is tied to VDDIO.
XG1R gate1 drive_io VPG VPG sg13_hv_pmos w=20u l=0.45u ng=2
XG2R gate2 drive_io VPG VPG sg13_hv_pmos w=40u l=0.45u ng=4
XG3R gate3 drive_io VPG VPG sg13_hv_pmos w=80u l=0.45u ng=8

* swing-limit mode: the bottom gates fall at once and without their ramps, because PAD stops a
* threshold below VDDIO and cannot overshoot
XG1F gate1 keep VSSIO VSSIO sg13_hv_nmos w=4u l=0.45u ng=1
XG2F gate2 keep VSSIO VSSIO sg13_hv_nmos w=8u l=0.45u ng=1
XG3F gate3 keep VSSIO VSSIO sg13_hv_nmos w=16u l=0.45u ng=2

* QP1Y forms the diode only while driving in swing-limit mode; in high-Z node 11 sits at PAD, and a
* diode there would turn the top devices on. SL drives the NAND straight from the VDDIO side: with PAD
* above VDDIO its pMOS only helps to hold diodeb at VPG, and its nMOS path is open while drive is low.
XY1P diodeb SL VPG VPG sg13_hv_pmos w=2u l=0.45u ng=1
XY2P diodeb drive VPG VPG sg13_hv_pmos w=2u l=0.45u ng=1
XY1N diodeb SL diodebn VSSIO sg13_hv_nmos w=2u l=0.45u ng=1
XY2N diodebn drive VSSIO VSSIO sg13_hv_nmos w=2u l=0.45u ng=1
XQP1Y nodeA diodeb node11 NWB sg13_hv_pmos w=80u l=0.45u ng=8

* keeper: holds node 11 at a current where the diode sits a threshold below VDDIO
XQNK node11 keep VSSIO VSSIO sg13_hv_nmos w=4u l=1u ng=1

* output stacks: top devices on node A, wide for the swing-limit diode; bottom devices staged.
* Fingers are 20 um: each finger is a device of its own after extraction, and 5 um fingers made the
* extracted cell 600 devices, too slow to characterise at every corner.
XQP1X node11 nodeA VDDIO NWB sg13_hv_pmos w={w_top1} l=0.45u ng=11
XQP2X node11 nodeA VDDIO NWB sg13_hv_pmos w={w_top2} l=0.45u ng=22
XQP3X node11 nodeA VDDIO NWB sg13_hv_pmos w={w_top3} l=0.45u ng=55
XQP1 PAD gate1 node11 NWB sg13_hv_pmos w={w_st1} l=0.45u ng=5
XQP2 PAD gate2 node11 NWB sg13_hv_pmos w={w_st2} l=0.45u ng=11
XQP3 PAD gate3 node11 NWB sg13_hv_pmos w={w_st3} l=0.45u ng=50
.ends elm_pu3st_x8
