tamgauge offset: inputs shorted at 0.5 V, then a 1 mV step in the same run
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid tamgauge_channel
.include benches/nodeset.spice
vsig inp bridge_p dc 0

.control
set num_threads=1
save v(out) v(vmid) v(inp) v(inn)
dc vsig 0 1m 1m

* Divide by the gain measured here, so a dead channel reads as a large offset.
let differential = v(inp) - v(inn)
if length(differential) < 2
  echo "offset: the sweep did not complete"
  quit 1
end
let gain = (v(out)[1] - v(out)[0])/(differential[1] - differential[0])
let offset = (v(out)[0] - v(vmid)[0])/gain*1e3 - differential[0]*1e3
echo "gain = $&gain"

* Dead samples would all read alike and shrink the sigma, so they print none.
if (gain < 25) | (gain > 100)
  echo "offset: the channel gain is not near 50, no figure"
else
  echo "vos_mv = $&offset"
end
.endc
.end
