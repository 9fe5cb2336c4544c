tamgauge loop: Tian's probe at each amplifier's output in the closed channel
.include benches/bridge.spice
vsig inp bridge_p dc 0

* CHANNEL WITH PROBES
* The channel is wired here from its blocks so that a probe can sit at each
* amplifier's output. The mid-rail buffer's loop opens at its cell's ports,
* where vmid_sense takes the loaded vmid. Each probe is a 0 V source from
* the output to its load and a 0 A source into the output, used only for the
* AC runs. They are the one ideal element between blocks, and only this
* testbench has them.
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
foreach amplifier ota1 ota2 buffer
  alter vprobe_{$amplifier} acmag=1
  ac dec 40 0.1 100meg
  let voltage_x = v({$amplifier}_drive)
  let voltage_i = i(vprobe_{$amplifier})
  set voltage_plot = $curplot

* Feedback factor from the amplifier's load side to its inverting input,
* in the same run. The buffer follows vmid itself.
  strcmp not_ota1 $amplifier ota1
  strcmp not_ota2 $amplifier ota2
  let feedback = unitvec(length(frequency))
  if $not_ota1 = 0
    let feedback = v(fb1)/v(v1)
  end
  if $not_ota2 = 0
    let feedback = v(fb2)/v(out)
  end
  alter vprobe_{$amplifier} acmag=0
  alter iprobe_{$amplifier} acmag=1
  ac dec 40 0.1 100meg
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
    echo "loop: no unity crossing for {$amplifier}"
    quit 1
  end
  meas ac crossing_phase find loop_phase at=crossover
  let margin = 180 + crossing_phase
  let crossover_khz = crossover/1e3
  let dc_db = loop_db[0]

* The amplifier's own DC gain with its real load is the loop gain over the
* feedback factor. Its output over its input error would count the current
* that the other amplifier drives into the shared load.
  let feedback_dc = {$voltage_plot}.feedback[0]
  let gain_db = dc_db - db(feedback_dc)
  echo "pm_{$amplifier}_deg = $&margin"
  echo "ugf_{$amplifier}_khz = $&crossover_khz"
  echo "loop_dc_{$amplifier}_db = $&dc_db"
  echo "feedback_{$amplifier} = $&feedback_dc"
  echo "gain_{$amplifier}_db = $&gain_db"
end
.endc
.end
