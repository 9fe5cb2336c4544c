tamgauge gain: DC sweep of the bridge signal over +-10 mV
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid tamgauge_channel
.include benches/nodeset.spice
vsig inp bridge_p dc 0

.control
set num_threads=1
save v(out) v(inp) v(inn)
dc vsig -10m 10m 10m

* slope between the ends of the sweep
let differential = v(inp) - v(inn)
let last = length(differential) - 1
if last < 2
  echo "gain: the sweep did not complete"
  quit 1
end
let slope = (v(out)[last] - v(out)[0])/(differential[last] - differential[0])
let error = (slope/50 - 1)*100
echo "error_pct = $&error"
echo "gain = $&slope"
.endc
.end
