tamgauge ota_loop: Tian's probe at the output of one OTA in OTA1's loop
.include spice/tamgauge_gain_network.spice
* The network is included whole, because this configuration lists the OTA alone.

* SUPPLY AND LEVELS
vsupply vdd 0 dc {vdd}
vmid vmid 0 dc 0.9
vground fb2 0 dc 0.5
vfar out 0 dc 0.5
vin in 0 dc 0.5

* BIAS
* Four res_xhigh_po units from ibias to ground draw about 0.5 uA from the OTA's
* diode at tt, and follow its gate voltage over the corners.
xrb_1 ibias rb_1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb_2 rb_1 rb_2 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb_3 rb_2 rb_3 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb_4 rb_3 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180

* pd held low, pd_b high
xota vdd 0 in fb1 ota_drive ibias 0 vdd tamgauge_ota

* FEEDBACK NETWORK
* The channel's own network: R1 from the 0.9 V level, R2 with Cf across it,
* and R3 into the 0.5 V level that stands for OTA2's virtual ground. R4 sits
* between two 0.5 V levels and carries nothing.
xnetwork v1 fb1 vmid fb2 out 0 tamgauge_gain_network
.nodeset v(fb1)=0.5 v(v1)=0.49

* TIAN'S PROBE
* A 0 V source from the output to its load and a 0 A source into the output,
* used only for the AC runs. They are the one ideal element in this testbench.
vprobe ota_drive v1 dc 0 ac 0
iprobe 0 ota_drive dc 0 ac 0

.control
set num_threads=1
op
let bias_ua = -i(vsupply)*1e6
let level_v1 = v(v1)
echo "idd_ua = $&bias_ua"
echo "v1_v = $&level_v1"

alter vprobe acmag=1
ac dec 40 1 100meg
let voltage_x = v(ota_drive)
let voltage_i = i(vprobe)
set voltage_plot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 100meg
let current_x = v(ota_drive)
let current_i = i(vprobe)

* Tian's loop gain from the two injections
let vx = {$voltage_plot}.voltage_x
let vi = {$voltage_plot}.voltage_i
let loop = -1/(1 - 1/(2*(vi*current_x - vx*current_i) + vx + current_i))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let crossover = 1e99
meas ac crossover when loop_db = 0 fall=1
if crossover = 1e99
  echo "ota_loop: no unity crossing"
  quit 1
end
meas ac crossing_phase find loop_phase at=crossover
let margin = 180 + crossing_phase
let crossover_khz = crossover/1e3
let dc_db = loop_db[0]
echo "pm_deg = $&margin"
echo "ugf_khz = $&crossover_khz"
echo "loop_dc_db = $&dc_db"
.endc
.end
