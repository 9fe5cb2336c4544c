tamgauge cmrr: common-mode steps of -0.1 and +0.1 V around 0.5 V
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid 0 tamgauge_channel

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
let error_ota1 = v(xchannel.fb1) - v(inn)
let error_ota2 = v(xchannel.fb2) - v(inp)
set windows = ( out_mid v1_mid fb1_mid fb2_mid vmid_mid out_low common_low out_high common_high out_step differential_mid differential_step )
set windows = ( $windows vmid_low vmid_high vmid_step error_ota1_low error_ota1_high error_ota2_low error_ota2_high )
set windows = ( $windows v1_low v1_high fb1_low fb1_high fb2_low fb2_high )
foreach name $windows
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
meas tran vmid_low avg v(vmid) from=1.9m to=2m
meas tran error_ota1_low avg error_ota1 from=1.9m to=2m
meas tran error_ota2_low avg error_ota2 from=1.9m to=2m
meas tran v1_low avg v(xchannel.v1) from=1.9m to=2m
meas tran fb1_low avg v(xchannel.fb1) from=1.9m to=2m
meas tran fb2_low avg v(xchannel.fb2) from=1.9m to=2m
meas tran out_high avg v(out) from=2.9m to=3m
meas tran common_high avg common from=2.9m to=3m
meas tran vmid_high avg v(vmid) from=2.9m to=3m
meas tran error_ota1_high avg error_ota1 from=2.9m to=3m
meas tran error_ota2_high avg error_ota2 from=2.9m to=3m
meas tran v1_high avg v(xchannel.v1) from=2.9m to=3m
meas tran fb1_high avg v(xchannel.fb1) from=2.9m to=3m
meas tran fb2_high avg v(xchannel.fb2) from=2.9m to=3m
meas tran out_step avg v(out) from=3.9m to=4m
meas tran vmid_step avg v(vmid) from=3.9m to=4m
meas tran differential_step avg differential from=3.9m to=4m
foreach name $windows
  if $name = 1e99
    echo "cmrr: window $name was not measured"
    quit 1
  end
end

* Ratio error of the network from its own node voltages at 0.5 V, e = R2 R4/(R1 R3) - 1
let ratio_21 = (v1_mid - fb1_mid)/(fb1_mid - vmid_mid)
let ratio_43 = (out_mid - fb2_mid)/(fb2_mid - v1_mid)
let ratio_error = (ratio_21*ratio_43 - 1)*100

* The ADC samples out - vmid, so vmid's own move with the common mode (R1's
* current into the buffer's output resistance) cancels in cmrr_db. The figure
* on out alone is printed beside it.
let common_gain = (out_high - vmid_high - out_low + vmid_low)/(common_high - common_low)
let common_gain_out = (out_high - out_low)/(common_high - common_low)
let differential_gain = (out_step - vmid_step - out_mid + vmid_mid)/(differential_step - differential_mid)
let differential_gain_out = (out_step - out_mid)/(differential_step - differential_mid)
if abs(differential_gain) < 1
  echo "cmrr: the channel does not amplify"
  quit 1
end

* SPLIT OF THE COMMON-MODE GAIN
* With g = R4/R3, k = R2/R1 and each OTA's error at its inverting input,
* out - vmid = (1 + g)(inp + error_ota2) - g (1 + k)(inn + error_ota1)
* + (g k - 1) vmid, so a common-mode step splits into the four terms below.
* g and k are averaged over the two windows, and what the split leaves is
* printed too. On out alone the vmid term is g k times vmid's move instead.
let step = common_high - common_low
let g_low = (out_low - fb2_low)/(fb2_low - v1_low)
let g_high = (out_high - fb2_high)/(fb2_high - v1_high)
let k_low = (v1_low - fb1_low)/(fb1_low - vmid_low)
let k_high = (v1_high - fb1_high)/(fb1_high - vmid_high)
let g = (g_low + g_high)/2
let k = (k_low + k_high)/2
let ratio_term = 1 - g*k
let vmid_term = (g*k - 1)*(vmid_high - vmid_low)/step
let vmid_term_out = g*k*(vmid_high - vmid_low)/step
let ota1_term = -g*(1 + k)*(error_ota1_high - error_ota1_low)/step
let ota2_term = (1 + g)*(error_ota2_high - error_ota2_low)/step
let term_sum = ratio_term + vmid_term + ota1_term + ota2_term
let term_residual = common_gain - term_sum

* The common-mode gain takes either sign over the mismatch samples.
let cmrr = db(abs(differential_gain/common_gain))
let cmrr_out = db(abs(differential_gain_out/common_gain_out))
echo "cmrr_db = $&cmrr"
echo "cmrr_out_db = $&cmrr_out"
echo "common_gain = $&common_gain"
echo "common_gain_out = $&common_gain_out"
echo "ratio_error_pct = $&ratio_error"
echo "ratio_term = $&ratio_term"
echo "vmid_term = $&vmid_term"
echo "vmid_term_out = $&vmid_term_out"
echo "ota1_term = $&ota1_term"
echo "ota2_term = $&ota2_term"
echo "term_sum = $&term_sum"
echo "term_residual = $&term_residual"
.endc
.end
