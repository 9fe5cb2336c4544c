tamgauge offset: inputs shorted at 0.5 V, then a 1 mV step in the same run
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid 0 tamgauge_channel

* The channel starts from the supply ramp, because a DC solution of the
* extracted channel can settle a few mV away from the state that the ramp
* reaches. The step has a 10 us edge and each window follows 0.5 ms of settling.
vsig inp bridge_p dc 0 pwl(0 0 0.6m 0 0.61m 1m)

.control
set num_threads=1
save v(out) v(vmid) v(inp) v(inn)
tran 1u 1.2m 0 2u

* a measure that finds no window keeps the sentinel
let differential = v(inp) - v(inn)
let out_zero = 1e99
let vmid_zero = 1e99
let differential_zero = 1e99
let out_step = 1e99
let differential_step = 1e99
meas tran out_zero avg v(out) from=0.5m to=0.6m
meas tran vmid_zero avg v(vmid) from=0.5m to=0.6m
meas tran differential_zero avg differential from=0.5m to=0.6m
meas tran out_step avg v(out) from=1.1m to=1.2m
meas tran differential_step avg differential from=1.1m to=1.2m
if (out_zero = 1e99) | (vmid_zero = 1e99) | (differential_zero = 1e99) | (out_step = 1e99) | (differential_step = 1e99)
  echo "offset: a settled window was not measured"
  quit 1
end

* Divide by the gain measured here, so a dead channel reads as a large offset.
let gain = (out_step - out_zero)/(differential_step - differential_zero)
let offset = (out_zero - vmid_zero)/gain*1e3 - differential_zero*1e3
echo "gain = $&gain"

* Dead samples would all read alike and shrink the sigma, so they print none.
if (gain < 25) | (gain > 100)
  echo "offset: the channel gain is not near 50, no figure"
else
  echo "vos_mv = $&offset"
end
.endc
.end
