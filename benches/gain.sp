tamgauge gain: bridge steps of -10 and +10 mV from the supply ramp
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid 0 tamgauge_channel

* A transient from the ramp rather than a DC sweep, because a DC solution of
* the extracted channel can settle a few mV away from the state that the ramp
* reaches. The steps have 10 us edges and each window follows 0.9 ms of settling.
vsig inp bridge_p dc 0 pwl(0 -10m 1m -10m 1.01m 10m)

.control
set num_threads=1
save v(out) v(inp) v(inn)
tran 1u 2m 0 2u

* slope between the two settled windows
let differential = v(inp) - v(inn)
let out_low = 1e99
let out_high = 1e99
let differential_low = 1e99
let differential_high = 1e99
meas tran out_low avg v(out) from=0.9m to=1m
meas tran out_high avg v(out) from=1.9m to=2m
meas tran differential_low avg differential from=0.9m to=1m
meas tran differential_high avg differential from=1.9m to=2m
if (out_low = 1e99) | (out_high = 1e99) | (differential_low = 1e99) | (differential_high = 1e99)
  echo "gain: a settled window was not measured"
  quit 1
end
let slope = (out_high - out_low)/(differential_high - differential_low)
let error = (slope/50 - 1)*100
echo "error_pct = $&error"
echo "gain = $&slope"
.endc
.end
