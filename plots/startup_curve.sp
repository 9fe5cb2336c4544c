tamgauge startup_curve: reference current after a 10 us supply ramp, written out as a curve
.include benches/bridge.spice
.include benches/reference_probe.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid 0 tamgauge_channel
vsig inp bridge_p dc 0

.control
set num_threads=1
save v(xchannel.xbias.degen) i(vstring_probe) v(string_probe)
tran 0.2u 500u 0 0.5u

let reference = v(xchannel.xbias.degen)*abs(i(vstring_probe))/v(string_probe)
let last = length(reference) - 1
let reference_final = reference[last]
let reference_ua = reference_final*1e6
echo "reference_ua = $&reference_ua"
if (reference_ua < 0.30) | (reference_ua > 0.85)
  echo "startup_curve: reference current outside 0.30 to 0.85 uA"
  quit 1
end

* Settling as in the startup testbench, the last time outside 1 %
let outside = abs(reference/reference_final - 1) - 0.01
let settle = 1e99
meas tran settle when outside = 0 cross=last
if settle = 1e99
  echo "startup_curve: no settling point found"
  quit 1
end
let settle_us = settle*1e6
echo "settle_us = $&settle_us"

* CURVE
let current_ua = reference*1e6
set wr_singlescale
set wr_vecnames
wrdata startup_curve.dat current_ua
.endc
.end
