.subckt tamgauge_ota vdd vss inp inn out ibias

* BIAS MIRROR
* One unit is 0.5 uA. The tail takes six units and the second-stage load seven.
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, vdsat near 0.19 V leaves room on 1.62 V
xmt1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmt2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmt3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmt4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmt5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmt6 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit

* INPUT PAIR
* The n-well is tied to vdd, not to tail. With the body on its source the pair
* leaves saturation at ff_hot, because the lvt threshold falls too far when hot.
xm1a mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 100/10 per side for 1/f, L at the optimum against the load
xm1b mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inn device
xm1c mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inn device
xm1d mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inn device
xm2a first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inp device
xm2b first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inp device
xm2c first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inp device
xm2d first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of the inp device

* DEGENERATED MIRROR LOAD
xm3a mirror mirror src3 vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 80/5 per side, 400 um2 against its 1/f
xm3b mirror mirror src3 vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quarter of the diode side
xm3c mirror mirror src3 vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quarter of the diode side
xm3d mirror mirror src3 vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quarter of the diode side
xm4a first mirror src4 vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quarter of the output side
xm4b first mirror src4 vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quarter of the output side
xm4c first mirror src4 vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quarter of the output side
xm4d first mirror src4 vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quarter of the output side
xr3 src3 vss vss sky130_fd_pr__res_high_po w=1 l=328 $ 107 kOhm, 0.16 V at 1.5 uA gives gm R near 3.8
xr4 src4 vss vss sky130_fd_pr__res_high_po w=1 l=328 $ matches xr3, 0.11 % sigma from its area

* SECOND STAGE
* The driver runs at a higher density than the load so that its Vgs at 3.5 uA
* sits near the load's Vgs plus I R. A wider driver would give more gain, but
* it pulls first away from mirror and the systematic offset grows past 0.1 mV.
xm6 out first vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Vgs tracks the degenerated mirror over corners
xm7a out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit, 3.5 uA in seven
xm7b out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7c out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7d out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7e out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7f out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit
xm7g out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit

* COMPENSATION
* Never call the node between xrz and xcc null. ngspice then joins it across
* instances and couples the compensation of OTA1 and OTA2 in the channel.
xrz first comp vss sky130_fd_pr__res_high_po w=1 l=140 $ 46 kOhm, about 2/gm6, puts the zero in the left half plane
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=77 l=77 $ 12 pF for a GBW near 300 kHz with gm2 of 24 uS

* WIRE LOAD ESTIMATE
* Schematic estimates at about 1 fF per 10 um of wire, to be removed once extracted.
cwtail tail vss 20f $ estimate, pair source strap
cwmirror mirror vss 10f $ estimate
cwfirst first vss 15f $ estimate, runs to xm6 and xrz
cwsrc3 src3 vss 5f $ estimate
cwsrc4 src4 vss 5f $ estimate
cwcomp comp vss 5f $ estimate
cwibias ibias vss 20f $ estimate, gate line across the 14 pfet units
cwout out vss 10f $ estimate

.ends
