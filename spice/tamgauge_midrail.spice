.subckt tamgauge_midrail vdd vss ibias vmid vmid_sense pd
* vmid_sense is the buffer's inverting input, brought out as a port. The level
* above joins it to vmid, so that a testbench can open the buffer's loop at
* the cell's ports.

* DIVIDER
* Four 1.125 MOhm units per half give 9 MOhm (0.2 uA) and keep the tap at
* exactly half of vdd. The width of 0.69 um keeps the ratio sigma near 0.03 %.
* The switch at the top cuts the divider's current in pd. It sits in deep
* triode in operation and drops under 0.9 mV, which moves the tap by under
* 0.05 % of vdd/2.
xswitcha supply pd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of 24/4, 3.7 to 3.9 kOhm over the corners against 4.5 kOhm, regular vt and 4 um long for 0.2 nA in pd at ff_hot
xswitchb supply pd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of 24/4, no taller than the pair's row
xrtop1 supply top1 vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=356.6 $ 1.125 MOhm unit
xrtop2 top1 top2 vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=356.6 $ 1.125 MOhm unit
xrtop3 top2 top3 vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=356.6 $ 1.125 MOhm unit
xrtop4 top3 tap vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=356.6 $ 1.125 MOhm unit
xrbottom1 tap bottom1 vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=356.6 $ 1.125 MOhm unit
xrbottom2 bottom1 bottom2 vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=356.6 $ 1.125 MOhm unit
xrbottom3 bottom2 bottom3 vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=356.6 $ 1.125 MOhm unit
xrbottom4 bottom3 vss vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=356.6 $ 1.125 MOhm unit
xctap tap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 39 kHz pole with the 2.25 MOhm tap

* TAIL MIRROR
* The tail runs at four times ibias (2 uA) and sees only 0.27 V at ss_cold.
* W/L = 1 keeps its vdsat near 60 mV there.
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one tail unit, sets the 1:4 ratio
xtail1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit, 0.5 uA
xtail2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit, 0.5 uA
xtail3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit, 0.5 uA
xtail4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit, 0.5 uA

* INPUT PAIR
* The load current in R1 sets most of the offset (about 40 mV per uA through
* 1/gm), so the pair is kept in weak inversion. L = 6 um keeps the error from
* the unequal drain voltages near +2 mV at tt, which partly cancels the load term.
xinp mirror tap tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=6 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ weak inversion, 0.4 mV Vth sigma
xinn vmid vmid_sense tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=6 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched to xinp

* LOAD MIRROR
* Interleave the diode and output units. L stays at 8 um because the gate
* capacitance on the mirror node sets the second pole.
xloaddiode1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=8 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ load unit, 0.25 uA
xloaddiode2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=8 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ load unit, 0.25 uA
xloaddiode3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=8 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ load unit, 0.25 uA
xloaddiode4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=8 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ load unit, 0.25 uA
xloadout1 vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=8 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ load unit, 0.25 uA
xloadout2 vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=8 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ load unit, 0.25 uA
xloadout3 vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=8 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ load unit, 0.25 uA
xloadout4 vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=8 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ load unit, 0.25 uA

* OUTPUT DECOUPLING
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds 62 deg margin with no wiring load
.ends tamgauge_midrail
