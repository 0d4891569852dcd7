* Stand-ins for elm_pu3st_x8 and elm_nwbias in tests of the pullup, dc and hiz decks
* pu_resistor: PAD is charged through 200 ohm towards VDDIO, or in swing-limit mode (SL high) towards
* VDDIO - 0.8 V, so the load's rise is an RC charge with a closed form. The resistor turns on linearly
* while UPB falls from 75 to 25 % of VDDIO, which is centred on activation (UPB at 50 %), and turns off
* the same way while it rises. Levels are read against ground, like the board's.

.subckt pu_resistor UPB SL PAD NWB VDDIO VSSIO
bcharge VDDIO PAD i = min(max(1.5 - 2 * v(UPB) / v(VDDIO), 0), 1)
+ * (v(VDDIO) - 0.8 * (v(SL) > 0.5 * v(VDDIO)) - v(PAD)) / 200
cpad PAD VSSIO 0.1p
* the deck probes VPG
rvpg VDDIO vpg 1k
.ends

* nwbias_open: holds NWB at VDDIO and draws nothing from PAD
.subckt nwbias_open PAD NWB VDDIO
rnwb NWB VDDIO 1meg
.ends

* Leakage stand-ins for the hiz deck: PAD leaks to VDDIO through the resistor that each name gives,
* so the largest current of a leg is max(VDDIO, 3.6 V - VDDIO) / R
.subckt pd_leak_10meg DN PAD NWB VDDIO VSSIO
rleak PAD VDDIO 10meg
.ends

.subckt pd_leak_20meg DN PAD NWB VDDIO VSSIO
rleak PAD VDDIO 20meg
.ends

.subckt pu_leak_10meg UPB SL PAD NWB VDDIO VSSIO
rleak PAD VDDIO 10meg
.ends

.subckt pu_leak_20meg UPB SL PAD NWB VDDIO VSSIO
rleak PAD VDDIO 20meg
.ends
