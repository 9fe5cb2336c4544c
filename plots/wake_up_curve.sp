tamgauge wake_up_curve: out - vmid after each release of pd, written out as a curve
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid pd tamgauge_channel
vsig inp bridge_p pwl(0 0 10u 10m)

* The three cases of the wake_up testbench, released at 1, 1.701 and 4.5 ms
vpd pd_source 0 pwl(0 0 10u {vdd} 1m {vdd} 1.00001m 0 1.7m 0 1.70001m {vdd} 1.701m {vdd} 1.70101m 0
+ 2.5m 0 2.50001m {vdd} 4.5m {vdd} 4.50001m 0)
rpd pd_source pd 1k

.control
set num_threads=1
option method=gear
save v(out) v(vmid)
tran 0.2u 5.2m 0 1u
let difference = v(out) - v(vmid)

* Settled levels over the last 50 us of each case's 700 us window
foreach name level_a level_b level_c
  let $name = 1e99
end
meas tran level_a avg difference from=1.65m to=1.7m
meas tran level_b avg difference from=2.351m to=2.401m
meas tran level_c avg difference from=5.15m to=5.2m
foreach name level_a level_b level_c
  if $name = 1e99
    echo "wake_up_curve: $name was not measured"
    quit 1
  end
  let value_mv = {$name}*1e3
  echo "{$name}_mv = $&value_mv"
end

* CURVE
let difference_mv = difference*1e3
set wr_singlescale
set wr_vecnames
wrdata wake_up_curve.dat difference_mv
.endc
.end
