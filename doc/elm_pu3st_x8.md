# elm_pu3st_x8: three-stage stacked-pMOS pull-up with swing-limit mode

elm_pu3st_x8 pulls PAD to VDDIO while UPB is low and leaves PAD in high-Z while UPB is high. It is
the pull-up of Figures 7 and 8 in "Low-noise pull-up circuitry" (Dhong et al.), re-sized for the
sg13_hv devices. Each of its three stages is a stack of two sg13_hv_pmos in the floating n-well
NWB:

- The top devices QP1X, QP2X and QP3X share their gate (node A) and their drain (node 11). They turn
  on as soon as the stage drives.
- The bottom devices QP1, QP2 and QP3 connect node 11 to PAD and turn on in sequence. Stage 1 starts
  at once, stage 2 after the chain's delay2 and stage 3 after delay4. Each bottom gate falls through
  its own rhigh ramp (RG1 to RG3), so that PAD's slew is set by the ramp and the bottom device's
  Miller charge rather than by the package. All three gates rise at once when UPB rises, which is
  what the release figure times.

In swing-limit mode (SL high), QP1Y shorts node A to node 11 while the stage drives, so the top
devices form a diode and PAD stops near VDDIO - abs(Vtp). The nMOS that would pull node A low is
cut off by SL, and the bottom gates fall at once through XG1F to XG3F without their ramps, because a
PAD that stops a threshold below VDDIO cannot overshoot. The keeper QNK draws a fixed current from
node 11 in this mode, so that the diode keeps a threshold's drop under a light load (review R3).

The gate drivers sit on VPG, an internal rail, so that no stack device turns on when another driver
takes PAD above VDDIO:

- In high-Z, QPD (VDDIO to VPG, gate on PAD) and QPS (PAD to VPG, gate on VDDIO) hold VPG at
  max(VDDIO, PAD), as elm_nwbias holds NWB. Every stack gate is then at VPG, and QPN holds node 11
  at PAD.
- While the stage drives, QPV ties VPG to VDDIO. Its gate (tieb) falls with drive and rises only
  once delay6 has fallen after a release, so the charge that turns the stack off comes from VDDIO
  and not from VPG's own capacitance (round 4 of the design review, S3). In high-Z, tieb sits at
  VPG, so QPV adds no path from PAD to VDDIO.
- UPB reaches VPG through a level shifter (QN5, QN6, QP5, QP6) with gateoff at VPG in high-Z. With
  VDDIO at 0 V the shifter's inputs are both low, so QP9 (gate on VDDIO) lifts gateoff with VPG and
  QN9 holds gateon low, and XK3N holds the keeper's enable low.

The schematic, cells/elm_pu3st_x8.spice, is the specification. The PullUp3 PCell draws the layout
and takes every size from that schematic.

## Ports

| port | direction | function |
|---|---|---|
| UPB | input | low pulls PAD high; swings from VSSIO to VDDIO |
| SL | input | static mode pin: high selects swing-limit mode; held low for logic and arcs |
| PAD | inout | to the pad; VDDIO (or VDDIO - abs(Vtp) with SL high) while UPB is low, else high-Z |
| NWB | inout | the stack's floating well, held at max(VDDIO, PAD) by elm_nwbias |
| VDDIO, VSSIO | supply | the gate drivers and the output stage |

The probe nets VPG, node11, nodeA, gate1, gate2 and gate3 are labelled in the top cell, so that a
bench can reach them as v(xdut.vpg) after extraction.
