tamgauge cmrr: common-mode step of +-0.1 V around 0.5 V at DC
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid tamgauge_channel
.include benches/nodeset.spice
vsig inp bridge_p dc 0

.control
set num_threads=1
save v(out) v(inp) v(inn) v(vmid) v(xchannel.v1) v(xchannel.fb1) v(xchannel.fb2)
dc vcm -0.1 0.1 0.1
let common = (v(inp) + v(inn))/2
if length(common) < 3
  echo "cmrr: the common-mode sweep did not complete"
  quit 1
end
let common_gain = (v(out)[2] - v(out)[0])/(common[2] - common[0])

* Ratio error of the network from its own node voltages at 0.5 V, e = R2 R4/(R1 R3) - 1
let ratio_21 = (v(xchannel.v1)[1] - v(xchannel.fb1)[1])/(v(xchannel.fb1)[1] - v(vmid)[1])
let ratio_43 = (v(out)[1] - v(xchannel.fb2)[1])/(v(xchannel.fb2)[1] - v(xchannel.v1)[1])
let ratio_error = (ratio_21*ratio_43 - 1)*100
set cmplot = $curplot

dc vsig -1m 1m 2m
let differential = v(inp) - v(inn)
if length(differential) < 2
  echo "cmrr: the differential sweep did not complete"
  quit 1
end
let differential_gain = (v(out)[1] - v(out)[0])/(differential[1] - differential[0])
if abs(differential_gain) < 1
  echo "cmrr: the channel does not amplify"
  quit 1
end
* The common-mode gain takes either sign over the mismatch samples.
let cmrr = db(abs(differential_gain/{$cmplot}.common_gain))
let common_gain_out = {$cmplot}.common_gain
let ratio_error_out = {$cmplot}.ratio_error
echo "cmrr_db = $&cmrr"
echo "common_gain = $&common_gain_out"
echo "ratio_error_pct = $&ratio_error_out"
.endc
.end
