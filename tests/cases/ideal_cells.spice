* Ideal stand-ins for the leaf cells, for known-answer tests of the
* testbenches. The OTA has one pole at 3 Hz (GBW 300 kHz with the default
* transconductance and a DC gain of 1e5 with ota_pole_resistance) and a
* second pole at ota_pole2. ota_common_error adds
* that share of the input common mode to the differential input, and the
* output current can be limited apart in each direction, as a class-A output
* stage is. The mid-rail buffer's output resistance is divided by its loop
* gain of 1000.
*
* With pd high every stand-in stops drawing from vdd, the bias block alone
* draws standby_current, and each OTA's integrator is pulled to
* standby_level once pd has been high for standby_delay. pd_b follows pd at
* once.
.param ota_transconductance=1m ota_pole2=1e12 ota_output_resistance=100 core_resistance=2meg start_gate=1.8
.param ota_source_limit=1 ota_sink_limit=1 ota_common_error=0 ota_pole_resistance=100meg
.param gain_arm=49 midrail_ratio=0.5 midrail_output_resistance=100 first_drain=1.5 second_drain=1.5
.param network_scale=1 network_r2=100k ota_resistor=16k ota_resistor_noisy=1 xhigh_body_noisy=0
.param ota_well_resistance=1meg ota_well_coupling=0.01
.param string_resistance=151k midrail_transconductance=1m network_fb2_capacitance=0
.param standby_current=0 standby_level=0 standby_delay=1n
.param divider_switch_length=1 headroom_gate=1.0

* KIT-SHAPED RESISTOR
* Named as the kit's res_high_po is inside (a head and a body), so that the
* noise testbench's grouping and its check of silent bodies see it.
.subckt standin_res_high_po r0 r1 b
rhead r0 body 255
rbody body r1 {ota_resistor} noisy={ota_resistor_noisy}
.ends standin_res_high_po

* As the kit's res_xhigh_po is inside: noisy heads and a silent body
.subckt standin_res_xhigh_po r0 r1 sub value=1meg
rend1 r0 t1 100
rbody t1 t2 {value - 200} noisy={xhigh_body_noisy}
rend2 t2 r1 100
.ends standin_res_xhigh_po

.subckt tamgauge_ota vdd vss inp inn out ibias pd pd_b
* The ideal parts are silent. The kit-shaped resistor in series with inp
* carries no current, so its whole 4kTR lands at the input.
xrin inp inp_body vss standin_res_high_po
bin 0 pole i = {ota_transconductance}*v(inp_body, inn)*max(min((0.9 - v(pd, vss))/0.3 + 0.5, 1), 0)
ctimer timer 0 1n
btimer 0 timer i = 1n/{standby_delay}*max(min((v(pd, vss) - 0.9)/0.3 + 0.5, 1), 0) - v(timer)*10m*max(min((0.9 - v(pd, vss))/0.3 + 0.5, 1), 0)
bstandby pole 0 i = (v(pole) - {standby_level})*5.305m*max(min((v(timer) - 1)/0.01, 1), 0)

* The well filter's string, whose voltage enters as an input offset of
* ota_well_coupling times the well's departure from vdd
xrwell vdd well vss standin_res_xhigh_po value={ota_well_resistance}
cwell well vss 1p
gwell 0 pole well vdd {ota_transconductance*ota_well_coupling}
gcommon_p 0 pole inp 0 {ota_transconductance*ota_common_error/2}
gcommon_n 0 pole inn 0 {ota_transconductance*ota_common_error/2}
rpole pole 0 {ota_pole_resistance} noisy=0
cpole pole 0 530.5p
esecond second_in 0 pole 0 1
rsecond second_in second 1k noisy=0
csecond second 0 {1/(2*3.14159265*1e3*ota_pole2)}
eout drive 0 second 0 1
bout drive out i = min(max(v(drive, out)/ota_output_resistance, -ota_sink_limit), ota_source_limit)
rbias vdd ibias 1meg noisy=0

* Two kit nfets with their gates at 1.0 V and their drains held by
* first_drain and second_drain give the op testbench known margins.
vheadroom_gate headroom_gate vss {headroom_gate}
vfirst_drain first_drain vss {first_drain}
vsecond_drain second_drain vss {second_drain}
xfirst first_drain headroom_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond second_drain headroom_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A drawn dummy, which the margins must leave out
xdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tamgauge_ota

* BIAS
* A kit nfet diode fed from vdd stands in for the core, over a copy of the
* degeneration string so that degen carries the core current as it does in
* the drawn block, and a pfet whose gate is sense (held at start_gate) stands
* in for the start-up device. The sinking legs copy the core current from
* v(degen) over the string's tt value, as the block's mirror does.
.subckt tamgauge_bias vdd vss ibias_ota1 ibias_ota2 ibias_mid pd pd_b
bcore vdd core i = v(vdd, core)/{core_resistance}*max(min((0.9 - v(pd, vss))/0.3 + 0.5, 1), 0)
xcore core core degen vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstring1 degen string1 vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=78.66
xstring2 string1 string2 vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=78.66
xstring3 string2 string3 vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=78.66
xstring4 string3 vss vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=78.66
vstart_gate sense vss {start_gate}
xstart vss sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
gleg1 ibias_ota1 vss degen vss {1/string_resistance}
gleg2 ibias_ota2 vss degen vss {1/string_resistance}
blegm vdd ibias_mid i = v(vdd, ibias_mid)/1meg*max(min((0.9 - v(pd, vss))/0.3 + 0.5, 1), 0)
bstandby vdd vss i = {standby_current}*max(min((v(pd, vss) - 0.9)/0.3 + 0.5, 1), 0)
epd_b pd_b vss vdd pd 1
.ends tamgauge_bias

* MIDRAIL
* One cell, as drawn: the divider into a one-pole buffer whose inverting
* input is the vmid_sense pin.
.subckt tamgauge_midrail vdd vss ibias vmid vmid_sense pd
* Silent, as the bodies of the kit's res_xhigh_po are
* Two kit pfets in parallel in series with the divider, as the power-down
* switch is drawn
xswitch_a top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l={divider_switch_length} ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_b top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l={divider_switch_length} ad=0.29 as=0.29 pd=2.58 ps=2.58
bupper top tap i = v(top, tap)/(9e6*(1 - midrail_ratio))*max(min((0.9 - v(pd, vss))/0.3 + 0.5, 1), 0)
rlower tap vss {9e6*midrail_ratio} noisy=0
gin 0 pole tap vmid_sense {midrail_transconductance}
rpole pole 0 1meg
cpole pole 0 159.15p
eout drive 0 pole 0 1
rout drive vmid {midrail_output_resistance}
rdiode ibias vss 1meg
xdiode diode diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
idiode 0 diode 1u
.ends tamgauge_midrail

* NETWORK
* Silent, as the bodies of the kit's res_xhigh_po are
.subckt tamgauge_gain_network v1 fb1 vmid fb2 out vss
r1 vmid fb1 {4.9meg*network_scale} noisy=0
xr2 fb1 v1 vss standin_res_xhigh_po value={network_r2*network_scale}
r3 v1 fb2 {100k*network_scale} noisy=0
r4 fb2 out {4.9e6*gain_arm/49*network_scale} noisy=0
cfb2 fb2 vss {network_fb2_capacitance}
.ends tamgauge_gain_network
