tamgauge psrr_split: supply rejection of each path alone
.include benches/bridge.spice
vsig inp bridge_p dc 0 ac 0

* CHANNEL WITH ONE SUPPLY A BLOCK
* Each block takes vdd through its own 0 V source, so one AC run can ripple
* one block's supply alone. They carry no DC and only this testbench has them.
vdd_midrail supply_midrail vdd dc 0 ac 0
vdd_bias supply_bias vdd dc 0 ac 0
vdd_ota1 supply_ota1 vdd dc 0 ac 0
vdd_ota2 supply_ota2 vdd dc 0 ac 0

xbias supply_bias 0 ibias_ota1 ibias_ota2 ibias_mid 0 pd_b tamgauge_bias
xmid supply_midrail 0 ibias_mid vmid vmid 0 tamgauge_midrail
xota1 supply_ota1 0 inn fb1 v1 ibias_ota1 0 pd_b tamgauge_ota
xota2 supply_ota2 0 inp fb2 out ibias_ota2 0 pd_b tamgauge_ota
xnetwork v1 fb1 vmid fb2 out 0 tamgauge_gain_network
.nodeset v(fb1)=0.5 v(fb2)=0.5 v(v1)=0.49 v(vmid)={vdd/2} v(out)={vdd/2}

* WELL PROBES
* An AC current into each pair's n-well gives the gain from the well's own
* voltage. The well is the labelled net that the well filter leaves apart
* from vdd; the probes are open at DC.
iwell_ota1 0 xota1.well dc 0 ac 0
iwell_ota2 0 xota2.well dc 0 ac 0

.control
set num_threads=1
save v(out) v(vmid) v(inp) v(inn) v(xota1.well) v(xota2.well)

* DIFFERENTIAL GAIN
alter vsig acmag=1
ac dec 40 10 1meg
alter vsig acmag=0
let differential = (v(out) - v(vmid))/(v(inp) - v(inn))
set differential_plot = $curplot
let gain_low = mag(differential[0])
if gain_low < 10
  echo "psrr_split: the channel does not amplify (gain $&gain_low at 10 Hz)"
  quit 1
end

* ONE SUPPLY AT A TIME
* Each gain is out - vmid per volt of that block's supply.
foreach block midrail bias ota1 ota2
  alter vdd_{$block} acmag=1
  ac dec 40 10 1meg
  alter vdd_{$block} acmag=0
  let gain = (v(out) - v(vmid))
  let well_ota1 = v(xota1.well)
  let well_ota2 = v(xota2.well)
  set plot_{$block} = $curplot
end

* Gain from each well's own voltage
foreach block ota1 ota2
  alter iwell_{$block} acmag=1e-9
  ac dec 40 10 1meg
  alter iwell_{$block} acmag=0
  let gain = (v(out) - v(vmid))/v(x{$block}.well)
  set plot_well_{$block} = $curplot
end

* PATHS
* The mid-rail cell's divider and buffer share its supply pin, so the vmid
* path is the two together. A well's term is its gain times the ripple that reaches it through the
* well filter; the rest of an OTA's supply gain is its second stage and
* mirrors. The well's gain alone is what a well on vdd would give.
let path_vmid = {$plot_midrail}.gain
let path_bias = {$plot_bias}.gain
let path_well1 = {$plot_well_ota1}.gain*{$plot_ota1}.well_ota1
let path_well2 = {$plot_well_ota2}.gain*{$plot_ota2}.well_ota2
let path_stage1 = {$plot_ota1}.gain - path_well1
let path_stage2 = {$plot_ota2}.gain - path_well2
let path_raw1 = {$plot_well_ota1}.gain
let path_raw2 = {$plot_well_ota2}.gain
let path_total = path_vmid + path_bias + {$plot_ota1}.gain + {$plot_ota2}.gain
let gain_differential = {$differential_plot}.differential

* Each path's rejection, input-referred, and the phase of its supply gain
foreach path vmid bias well1 well2 raw1 raw2 stage1 stage2 total
  let rejection = db(gain_differential) - db(path_{$path})
  let phase = 180/pi*cph(path_{$path})
  foreach point 100 1k 100k
    set rejection_name = {$path}_{$point}hz_db
    set phase_name = {$path}_{$point}hz_deg
    let measured_rejection = 1e99
    let measured_phase = 1e99
    meas ac measured_rejection find rejection at=$point
    meas ac measured_phase find phase at=$point
    if (measured_rejection = 1e99) | (measured_phase = 1e99)
      echo "psrr_split: $rejection_name was not measured"
      quit 1
    end
    echo "$rejection_name = $&measured_rejection"
    echo "$phase_name = $&measured_phase"
  end
end
.endc
.end
