tamgauge cmrr: common-mode steps of -0.1 and +0.1 V around 0.5 V
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid tamgauge_channel

* Settled windows of a transient from the supply ramp stand for DC, because a
* DC solution of the extracted channel can settle a few mV away from the
* state that the ramp reaches. vcm steps the whole bridge (its PWL is set
* in the control section), then a 1 mV differential step gives the gain.
* Every edge is 10 us, every window follows 0.9 ms of settling.
vsig inp bridge_p dc 0 pwl(0 0 3m 0 3.01m 1m)

.control
set num_threads=1
alter @vcm[pwl] = [ 0 0 1m 0 1.01m -0.1 2m -0.1 2.01m 0.1 3m 0.1 3.01m 0 ]
save v(out) v(inp) v(inn) v(vmid) v(xchannel.v1) v(xchannel.fb1) v(xchannel.fb2)
tran 1u 4m 0 2u

* WINDOWS
* a measure that finds no window keeps the sentinel
let common = (v(inp) + v(inn))/2
let differential = v(inp) - v(inn)
foreach name out_mid v1_mid fb1_mid fb2_mid vmid_mid out_low common_low out_high common_high out_step differential_mid differential_step
  let $name = 1e99
end
meas tran out_mid avg v(out) from=0.9m to=1m
meas tran v1_mid avg v(xchannel.v1) from=0.9m to=1m
meas tran fb1_mid avg v(xchannel.fb1) from=0.9m to=1m
meas tran fb2_mid avg v(xchannel.fb2) from=0.9m to=1m
meas tran vmid_mid avg v(vmid) from=0.9m to=1m
meas tran differential_mid avg differential from=0.9m to=1m
meas tran out_low avg v(out) from=1.9m to=2m
meas tran common_low avg common from=1.9m to=2m
meas tran out_high avg v(out) from=2.9m to=3m
meas tran common_high avg common from=2.9m to=3m
meas tran out_step avg v(out) from=3.9m to=4m
meas tran differential_step avg differential from=3.9m to=4m
foreach name out_mid v1_mid fb1_mid fb2_mid vmid_mid out_low common_low out_high common_high out_step differential_mid differential_step
  if $name = 1e99
    echo "cmrr: window $name was not measured"
    quit 1
  end
end

* Ratio error of the network from its own node voltages at 0.5 V, e = R2 R4/(R1 R3) - 1
let ratio_21 = (v1_mid - fb1_mid)/(fb1_mid - vmid_mid)
let ratio_43 = (out_mid - fb2_mid)/(fb2_mid - v1_mid)
let ratio_error = (ratio_21*ratio_43 - 1)*100

let common_gain = (out_high - out_low)/(common_high - common_low)
let differential_gain = (out_step - out_mid)/(differential_step - differential_mid)
if abs(differential_gain) < 1
  echo "cmrr: the channel does not amplify"
  quit 1
end

* The common-mode gain takes either sign over the mismatch samples.
let cmrr = db(abs(differential_gain/common_gain))
echo "cmrr_db = $&cmrr"
echo "common_gain = $&common_gain"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
