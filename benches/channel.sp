tamgauge channel: bridge steps of 0, +10 and -10 mV from the supply ramp
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid 0 tamgauge_channel

* BRIDGE STEPS
vsig inp bridge_p pwl(0 0 1m 0 1.01m 10m 2m 10m 2.01m -10m 3m -10m)
.control
set num_threads=1
save v(out) v(vmid) v(inp) v(inn)
tran 0.5u 3m 0 2u

* a measure that finds no window keeps the sentinel
let error = (v(out) - v(vmid) - 50*(v(inp) - v(inn)))/0.5*100
let error_zero = 1e99
let error_positive = 1e99
let error_negative = 1e99
meas tran error_zero avg error from=0.9m to=1m
meas tran error_positive avg error from=1.9m to=2m
meas tran error_negative avg error from=2.9m to=3m
if (error_zero = 1e99) | (error_positive = 1e99) | (error_negative = 1e99)
  echo "channel: a settled window was not measured"
  quit 1
end

let worst = max(abs(error_zero), max(abs(error_positive), abs(error_negative)))
echo "error_pct = $&worst"
echo "error_zero_pct = $&error_zero"
echo "error_positive_pct = $&error_positive"
echo "error_negative_pct = $&error_negative"
.endc
.end
