tamgauge supply: settled supply current after the ramp
.include benches/bridge.spice
.include benches/reference_probe.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid 0 tamgauge_channel
vsig inp bridge_p dc 0

.control
set num_threads=1
save i(vsupply) v(xchannel.xbias.degen) i(vstring_probe) v(string_probe)
tran 1u 600u 0 2u

let supply_current = 1e99
meas tran supply_current avg i(vsupply) from=500u to=600u
let reference = v(xchannel.xbias.degen)*abs(i(vstring_probe))/v(string_probe)
let reference_final = reference[length(reference) - 1]
if supply_current = 1e99
  echo "supply: the settled window was not measured"
  quit 1
end

* A dead or runaway reference gives a current that means nothing, so print none.
let current = -supply_current*1e6
let reference_ua = reference_final*1e6
echo "reference current $&reference_ua uA"
if (reference_ua < 0.30) | (reference_ua > 0.85)
  echo "supply: reference current outside 0.30 to 0.85 uA, no figure"
else
  echo "idd_ua = $&current"
end
.endc
.end
