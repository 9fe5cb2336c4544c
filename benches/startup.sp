tamgauge startup: reference current after a 10 us supply ramp
.include benches/bridge.spice
.include benches/reference_probe.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid 0 tamgauge_channel
vsig inp bridge_p dc 0

.control
set num_threads=1
save v(xchannel.xbias.degen) v(xchannel.xbias.sense) v(vdd) i(vstring_probe) v(string_probe)
tran 0.2u 500u 0 0.5u

let reference = v(xchannel.xbias.degen)*abs(i(vstring_probe))/v(string_probe)
let last = length(reference) - 1
let reference_final = reference[last]
let reference_ua = reference_final*1e6
let sense_gap = v(vdd)[last] - v(xchannel.xbias.sense)[last]
echo "reference current $&reference_ua uA, start-up gate $&sense_gap V below vdd"

* The last time the reference is outside 1% of its value at 500 us. A dead
* core stays within 1% of its own dead value, so the band is checked first.
* The start-up device is a regular pfet whose gate is sense: within 0.1 V of
* vdd it is held some 0.7 V below its threshold and conducts pA.
if (reference_ua < 0.30) | (reference_ua > 0.85)
  echo "startup: reference current outside 0.30 to 0.85 uA, no figure"
  quit 0
end
if sense_gap > 0.1
  echo "startup: the start-up device's gate is not at vdd, so its branch may conduct, no figure"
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
