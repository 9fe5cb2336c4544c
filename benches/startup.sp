tamgauge startup: reference current after a 10 us supply ramp
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid tamgauge_channel
vsig inp bridge_p dc 0

.control
set num_threads=1
save @m.xchannel.xbias.xcore.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xbias.xstart.msky130_fd_pr__pfet_01v8[id]
tran 0.2u 500u 0 0.5u

let reference = @m.xchannel.xbias.xcore.msky130_fd_pr__nfet_01v8[id]
let start = @m.xchannel.xbias.xstart.msky130_fd_pr__pfet_01v8[id]
let last = length(reference) - 1
let reference_final = reference[last]
let start_final = abs(start[last])
let reference_ua = reference_final*1e6
let start_ratio = start_final/abs(reference_final)
echo "reference current $&reference_ua uA, start-up branch $&start_ratio of it"

* The last time the reference is outside 1% of its value at 500 us. A dead
* core stays within 1% of its own dead value, so the band is checked first.
if (reference_ua < 0.30) | (reference_ua > 0.85)
  echo "startup: reference current outside 0.30 to 0.85 uA, no figure"
  quit 0
end
if start_ratio > 0.01
  echo "startup: the start-up branch still conducts, no figure"
  quit 0
end
let outside = abs(reference/reference_final - 1) - 0.01
let settle = 1e99
meas tran settle when outside = 0 cross=last
if settle = 1e99
  echo "startup: no settling point found"
  quit 1
end
let settle_us = settle*1e6
echo "settle_us = $&settle_us"
.endc
.end
