tamgauge buffer_loop: Tian's probe at the mid-rail buffer's output in its own unity-gain loop
.include spice/tamgauge_gain_network.spice
* The network is included whole, because this configuration lists the mid-rail reference alone.

* SUPPLY AND LEVELS
* The bias string has a supply of its own, so that vsupply reads the cell's current alone.
vsupply vdd 0 dc {vdd}
vbias_supply bias_supply 0 dc {vdd}
vfeedback fb1 0 dc 0.5
vfirst v1 0 dc 0.49
vground fb2 0 dc 0.5
vfar out 0 dc {vdd/2}

* BIAS
* The bias block is not in this configuration, so two units of res_xhigh_po
* from vdd into the buffer's diode stand in for it. They draw 0.50 uA at tt,
* the bias block's current, and more at ff_hot, where the margin is least.
xrb_1 bias_supply rb_1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=385
xrb_2 rb_1 ibias 0 sky130_fd_pr__res_xhigh_po w=0.69 l=385

* BUFFER
* vmid_sense sits on the loaded net, so the probe below opens the loop at the
* cell's ports. pd is held low.
xmid vdd 0 ibias buffer_drive vmid 0 tamgauge_midrail

* LOAD
* The channel's network loads the buffer through R1 and the balance capacitor
* across it, from vmid to fb1. Its other pins sit at their channel levels.
xnetwork v1 fb1 vmid fb2 out 0 tamgauge_gain_network
.nodeset v(vmid)={vdd/2} v(buffer_drive)={vdd/2}

* TIAN'S PROBE
* A 0 V source from the vmid pin to the loaded net and a 0 A source into the
* vmid pin, used only for the AC runs. They are the one ideal element in this testbench.
vprobe buffer_drive vmid dc 0 ac 0
iprobe 0 buffer_drive dc 0 ac 0

.control
set num_threads=1
op
let cell_ua = -i(vsupply)*1e6
let bias_ua = -i(vbias_supply)*1e6
let level_vmid = v(vmid)
let error_mv = (v(vmid) - v(vdd)/2)*1e3
echo "idd_ua = $&cell_ua"
echo "ibias_ua = $&bias_ua"
echo "vmid_v = $&level_vmid"
echo "vmid_error_mv = $&error_mv"
* A buffer far from mid-rail has found a false operating point, and its margin means nothing.
if abs(error_mv) > 50
  echo "buffer_loop: vmid is $&level_vmid V, off mid-rail"
  quit 1
end

alter vprobe acmag=1
ac dec 40 1 100meg
let voltage_x = v(buffer_drive)
let voltage_i = i(vprobe)
set voltage_plot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 100meg
let current_x = v(buffer_drive)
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
  echo "buffer_loop: no unity crossing"
  quit 1
end
let crossing_phase = 1e99
meas ac crossing_phase find loop_phase at=crossover
if crossing_phase = 1e99
  echo "buffer_loop: no phase at the crossing"
  quit 1
end
let margin = 180 + crossing_phase
let crossover_khz = crossover/1e3
let dc_db = loop_db[0]
echo "pm_deg = $&margin"
echo "ugf_khz = $&crossover_khz"
echo "loop_dc_db = $&dc_db"
.endc
.end
