.subckt tamgauge_ota vdd vss inp inn out ibias pd pd_b

* BIAS MIRROR
* One unit is 0.5 uA. The tail takes six units and the second-stage load ten.
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, vdsat near 0.19 V leaves room on 1.62 V
xmt1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmt2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmt3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmt4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmt5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmt6 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit

* INPUT PAIR
* The n-well is tied to vdd through the well filter, not to tail. With the body
* on its source the pair leaves saturation at ff_hot, because the lvt threshold
* falls too far when hot.
xm1a mirror inn tail well sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 100/10 per side for 1/f, L = 0.41 x 7 um x (1 + gm4 R = 3.4) = 9.8 um, the optimum against the load
xm1b mirror inn tail well sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inn device
xm1c mirror inn tail well sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inn device
xm1d mirror inn tail well sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inn device
xm2a first inp tail well sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inp device
xm2b first inp tail well sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inp device
xm2c first inp tail well sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inp device
xm2d first inp tail well sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inp device

* WELL FILTER
* The pair couples its n-well into fb1 and fb2 through its gate-to-body
* capacitance (about 1.3 pF a side). The well therefore takes vdd through an RC
* low-pass near 25 kHz, which serves 100 kHz. Only the well's junction leakage
* flows in the resistor. The resistor is 7 segments of 34 um, which fold beside
* the load, and the capacitor's bottom plate sits on vss.
* Every pd edge kicks the well by up to 0.1 V as the pair's channel forms or
* vanishes, and out - vmid follows the well. A 7.3 MOhm filter took some 60 us
* to relax and missed the wake-up time at ss_cold, while this one costs about
* 0.5 dB at 100 kHz.
xrwell0 vdd well_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=34 $ 251 kOhm, 1.76 MOhm in all, narrowest drawable width for the most ohms a square
xrwell1 well_1 well_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=34
xrwell2 well_2 well_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=34
xrwell3 well_3 well_4 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=34
xrwell4 well_4 well_5 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=34
xrwell5 well_5 well_6 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=34
xrwell6 well_6 well vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=34
xcwell1 well vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, two give 6.3 us with the resistor
xcwell2 well vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* DEGENERATED MIRROR LOAD
xm3a mirror mirror src3 vss sky130_fd_pr__nfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 160/7 per side: W/L 5.7 for a low Vgs, L at the 1/f optimum against the pair
xm3b mirror mirror src3 vss sky130_fd_pr__nfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ quarter of the diode side
xm3c mirror mirror src3 vss sky130_fd_pr__nfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ quarter of the diode side
xm3d mirror mirror src3 vss sky130_fd_pr__nfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ quarter of the diode side
xm4a first mirror src4 vss sky130_fd_pr__nfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ quarter of the output side
xm4b first mirror src4 vss sky130_fd_pr__nfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ quarter of the output side
xm4c first mirror src4 vss sky130_fd_pr__nfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ quarter of the output side
xm4d first mirror src4 vss sky130_fd_pr__nfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ quarter of the output side
* Each degeneration resistor is a string of four 1.41 um segments, the drawable
* width, at 230 Ohm/sq and 255 Ohm of ends: 16.25 kOhm a segment, 65 kOhm a side.
xr3a src3 src3_1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=69.5 $ 0.10 V at 1.5 uA, gm R near 2.4, leaves the pair 0.37 V of Vsd at ff_hot_low_supply
xr3b src3_1 src3_2 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=69.5
xr3c src3_2 src3_3 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=69.5
xr3d src3_3 vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=69.5
xr4a src4 src4_1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=69.5 $ matches xr3
xr4b src4_1 src4_2 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=69.5
xr4c src4_2 src4_3 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=69.5
xr4d src4_3 vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=69.5

* SECOND STAGE
* The driver sits in moderate inversion for gm6, since OTA1's second stage
* gains only gm6 times R3. Its current density is about 12 times the load's,
* which lifts its Vgs at 5.26 uA by about the 0.10 V drop of the degeneration, so
* first stays within about 11 mV of mirror at every corner. Wider (40/4) gives
* 0.6 dB more but first falls 35 mV below mirror and the offset reaches 0.15 mV.
xm6 out first vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm6 near 97 uS at 5.26 uA (OTA1, tt), Vgs tracks the degenerated mirror
xm7a out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit, ten of them for gm6, same unit as xmb
xm7b out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7c out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7d out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7e out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7f out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7g out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7h out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7i out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7j out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit

* COMPENSATION
* Never call the node between xrzb and xcc null. ngspice then joins it across
* instances and couples the compensation of OTA1 and OTA2 in the channel.
xrza first rz_mid vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.4 $ 20 kOhm in two, about 2/gm6, puts the zero in the left half plane
xrzb rz_mid comp vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.4
* Cc is a 3 x 3 array of 25.67 um units (12 pF), because the generator draws units of 30 um at most.
xcc1 comp out sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67 $ 12 pF for a GBW near 300 kHz with gm2 of 24 uS
xcc2 comp out sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
xcc3 comp out sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
xcc4 comp out sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
xcc5 comp out sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
xcc6 comp out sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
xcc7 comp out sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
xcc8 comp out sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
xcc9 comp out sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67

* POWER-DOWN
* The bias block stops ibias in pd, and these hold the tail, the loads and the
* driver hard off. Both sit off in operation, so they are regular-vt and long
* for little leakage when hot.
xpd_bias ibias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gate to vdd, off leakage into the diode far below its 0.5 uA
xpd_first first pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the driver off, off leakage into first far below the pair's current

.ends
