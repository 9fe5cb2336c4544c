tamgauge network_loop: Tian's probe at each OTA's output, both loops closed through the network
.include spice/tamgauge_ota.spice
* The OTA is included whole, because this configuration lists the network
* alone. benches/ota_loop.sp does the reverse.

* SUPPLY AND LEVELS
vsupply vdd 0 dc {vdd}
vmid vmid 0 dc {vdd/2}
vin1 in1 0 dc 0.5
vin2 in2 0 dc 0.5

* BIAS
* Four res_xhigh_po units from each ibias to ground draw about 0.5 uA from the
* OTA's diode at tt, and follow its gate voltage over the corners.
xrb1_1 ibias1 rb1_1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb1_2 rb1_1 rb1_2 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb1_3 rb1_2 rb1_3 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb1_4 rb1_3 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb2_1 ibias2 rb2_1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb2_2 rb2_1 rb2_2 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb2_3 rb2_2 rb2_3 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb2_4 rb2_3 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180

* AMPLIFIERS AND NETWORK
xota1 vdd 0 in1 fb1 ota1_drive ibias1 0 vdd tamgauge_ota
xota2 vdd 0 in2 fb2 ota2_drive ibias2 0 vdd tamgauge_ota
xnetwork v1 fb1 vmid fb2 out 0 tamgauge_gain_network
.nodeset v(fb1)=0.5 v(fb2)=0.5 v(v1)=0.49 v(out)=0.9

* ADC LOAD
* 10 pF at tt, from the MIM's 2 fF/um2 and its edge.
xcadc out 0 sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

* TIAN'S PROBES
* A 0 V source from each OTA's output to its load and a 0 A source into the
* output, used only for the AC runs. They are the one ideal element in this
* testbench.
vprobe_ota1 ota1_drive v1 dc 0 ac 0
iprobe_ota1 0 ota1_drive dc 0 ac 0
vprobe_ota2 ota2_drive out dc 0 ac 0
iprobe_ota2 0 ota2_drive dc 0 ac 0

.control
set num_threads=1
save v(ota1_drive) v(ota2_drive) vprobe_ota1#branch vprobe_ota2#branch v(v1) v(out)
op
let level_v1 = v(v1)
let level_out = v(out)
echo "v1_v = $&level_v1"
echo "out_v = $&level_out"

foreach amplifier ota1 ota2
  alter vprobe_{$amplifier} acmag=1
  ac dec 40 1 100meg
  alter vprobe_{$amplifier} acmag=0
  let voltage_x = v({$amplifier}_drive)
  let voltage_i = i(vprobe_{$amplifier})
  set voltage_plot = $curplot
  alter iprobe_{$amplifier} acmag=1
  ac dec 40 1 100meg
  alter iprobe_{$amplifier} acmag=0
  let current_x = v({$amplifier}_drive)
  let current_i = i(vprobe_{$amplifier})

* Tian's loop gain from the two injections
  let vx = {$voltage_plot}.voltage_x
  let vi = {$voltage_plot}.voltage_i
  let loop = -1/(1 - 1/(2*(vi*current_x - vx*current_i) + vx + current_i))
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let crossover = 1e99
  meas ac crossover when loop_db = 0 fall=1
  if crossover = 1e99
    echo "network_loop: no unity crossing for {$amplifier}"
    quit 1
  end
  meas ac crossing_phase find loop_phase at=crossover
  let margin = 180 + crossing_phase
  let crossover_khz = crossover/1e3
  let dc_db = loop_db[0]
  echo "pm_{$amplifier}_deg = $&margin"
  echo "ugf_{$amplifier}_khz = $&crossover_khz"
  echo "loop_dc_{$amplifier}_db = $&dc_db"
  set margin_{$amplifier} = "$&margin"
end

* The lesser margin of the two loops
let margin_ota1 = $margin_ota1
let margin_ota2 = $margin_ota2
let least = margin_ota1
if margin_ota2 < margin_ota1
  let least = margin_ota2
end
echo "pm_deg = $&least"
.endc
.end
