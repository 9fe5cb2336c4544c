tamgauge loop_curve: Tian's loop gain of OTA1 in the closed channel, written out as a curve
.include benches/bridge.spice
vsig inp bridge_p dc 0

* CHANNEL WITH PROBES
* Wired from the blocks as in the loop testbench, with a 0 V source from each
* amplifier's output to its load and a 0 A source into the output. Only
* OTA1's pair is driven here.
xbias vdd 0 ibias_ota1 ibias_ota2 ibias_mid 0 pd_b tamgauge_bias
xmid vdd 0 ibias_mid buffer_drive vmid 0 tamgauge_midrail
xota1 vdd 0 inn fb1 ota1_drive ibias_ota1 0 pd_b tamgauge_ota
xota2 vdd 0 inp fb2 ota2_drive ibias_ota2 0 pd_b tamgauge_ota
xnetwork v1 fb1 vmid fb2 out 0 tamgauge_gain_network
.nodeset v(fb1)=0.5 v(fb2)=0.5 v(v1)=0.49 v(vmid)={vdd/2} v(out)={vdd/2}

vprobe_ota1 ota1_drive v1 dc 0 ac 0
iprobe_ota1 0 ota1_drive dc 0 ac 0
vprobe_ota2 ota2_drive out dc 0 ac 0
iprobe_ota2 0 ota2_drive dc 0 ac 0
vprobe_buffer buffer_drive vmid dc 0 ac 0
iprobe_buffer 0 buffer_drive dc 0 ac 0

.control
set num_threads=1

* VOLTAGE INJECTION
alter vprobe_ota1 acmag=1
ac dec 40 0.1 100meg
let voltage_x = v(ota1_drive)
let voltage_i = i(vprobe_ota1)
set voltage_plot = $curplot
alter vprobe_ota1 acmag=0

* CURRENT INJECTION
alter iprobe_ota1 acmag=1
ac dec 40 0.1 100meg
alter iprobe_ota1 acmag=0
let current_x = v(ota1_drive)
let current_i = i(vprobe_ota1)

* Tian's loop gain from the two injections
let vx = {$voltage_plot}.voltage_x
let vi = {$voltage_plot}.voltage_i
let loop = -1/(1 - 1/(2*(vi*current_x - vx*current_i) + vx + current_i))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let crossover = 1e99
meas ac crossover when loop_db = 0 fall=1
if crossover = 1e99
  echo "loop_curve: no unity crossing for ota1"
  quit 1
end
meas ac crossing_phase find loop_phase at=crossover
let margin = 180 + crossing_phase
let crossover_khz = crossover/1e3
let dc_db = loop_db[0]
echo "pm_ota1_deg = $&margin"
echo "ugf_ota1_khz = $&crossover_khz"
echo "loop_dc_ota1_db = $&dc_db"

* CURVE
set wr_singlescale
set wr_vecnames
wrdata loop_curve.dat loop_db loop_phase
.endc
.end
