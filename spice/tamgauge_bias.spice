.subckt tamgauge_bias vdd vss ibias_ota1 ibias_ota2 ibias_mid pd pd_b

* PMOS MIRROR
* Use lvt devices to leave drain room for the 1:8 side and the sourcing leg at ss_cold.
xmirror_a pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long channel for low gm/id, about 1 % sigma in the legs
xmirror_b ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the diode

* NMOS PAIR
xcore ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 96 um2 unit, sinks track it within about 1 % sigma
xwide1 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 units give a 1:8 density ratio
xwide2 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the 1:8 side
xwide3 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the 1:8 side
xwide4 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the 1:8 side
xwide5 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the 1:8 side
xwide6 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the 1:8 side
xwide7 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the 1:8 side
xwide8 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the 1:8 side

* DEGENERATION RESISTOR
* Trim the current with the segment length. Four 78.66 um segments at the drawable
* width of 0.69 um (151 kohm at tt) give 0.5 uA.
xres1 degen rtap1 vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=78.66 $ quarter of the string
xres2 rtap1 rtap2 vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=78.66 $ quarter of the string
xres3 rtap2 rtap3 vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=78.66 $ quarter of the string
xres4 rtap3 vss vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=78.66 $ quarter of the string

* OUTPUT LEGS
xsink1 ibias_ota1 ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of xcore, 1:1
xsink2 ibias_ota2 ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of xcore, 1:1
xsource ibias_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pmos diode, 1:1

* START-UP
* The sense node is held low by its capacitor and by the leakage of xsense_down until the
* core runs, and xstart pushes current into ngate meanwhile. Once the mirror conducts,
* xsense_up pulls sense to vdd and xstart is left with only its off leakage (pA).
* xstart_enable opens the path while pd is high, so the start-up draws nothing then.
xstart_enable kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xstart, opens the kick path at pd high
xstart ngate sense kick vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular vth for low off leakage, a few uA kick
xsense_up sense pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the mirror unit, 0.12 uA pull-up
xsense_down sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short so its leakage beats the dead core
xsense_cap sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds sense low through the supply ramp

* RE-ARM
* pd returns sense to its power-on level, so every release of pd kicks the core as a
* supply ramp does, whatever the length of the pulse.
xrearm sense pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties xsense_cap in tens of ns

* POWER-DOWN SWITCHES
xinvert_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, about 1 uA of crowbar at mid-supply
xinvert_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches xinvert_p
xpgate_off pgate pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular vth and long for pA on pgate when off
xngate_off ngate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular vth and long for pA on ngate when off

.ends
