tamgauge wake_up: time from the release of pd until out - vmid settles, in three cases
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid pd tamgauge_channel

* BRIDGE
* +10 mV from the supply ramp
vsig inp bridge_p pwl(0 0 10u 10m)

* POWER-DOWN INPUT
* (a) high through the supply ramp and released at 1 ms, (b) a 1 us pulse
* from 1.7 ms, (c) high from 2.5 to 4.5 ms. Edges are 10 ns, and the driver
* has 1 kOhm of source resistance.
vpd pd_source 0 pwl(0 0 10u {vdd} 1m {vdd} 1.00001m 0 1.7m 0 1.70001m {vdd} 1.701m {vdd} 1.70101m 0
+ 2.5m 0 2.50001m {vdd} 4.5m {vdd} 4.50001m 0)
rpd pd_source pd 1k

.control
set num_threads=1
* As in the sampling testbench, trapezoidal integration rings by a few tenths
* of a mV on the settling tail, so the run uses Gear.
option method=gear
save v(out) v(vmid) v(inp) v(inn)
tran 0.2u 5.2m 0 1u
let end_time = time[length(time) - 1]
if end_time < 5.199m
  echo "wake_up: the transient stopped at $&end_time s"
  quit 1
end

let difference = v(out) - v(vmid)
let input = v(inp) - v(inn)

* Each case runs from the falling edge of pd to the end of its window. The
* settled level is the average over the window's last 50 us, and it must be
* 50 times the input within the gain-error limit of 3 %. The wake-up ends
* where out - vmid last comes back into the 0.25 mV band, which it must not
* leave over the window's last 100 us.
let release = vector(3)
let release[0] = 1m
let release[1] = 1.701m
let release[2] = 4.5m
let window = 700u
let wake_up = 0
let index = 0
foreach case a b c
  let start = release[index]
  let stop = start + window
  let settled_from = stop - 50u
  let late_from = stop - 100u
  foreach name level level_input late return
    let $name = 1e99
  end
  meas tran level avg difference from=$&settled_from to=$&stop
  meas tran level_input avg input from=$&settled_from to=$&stop
  if (level = 1e99) | (level_input < 5m) | (level_input > 15m)
    echo "wake_up: the settled level or the input of case {$case} was not measured"
    quit 1
  end
  let gain_error = abs(level/(50*level_input) - 1)
  if gain_error > 0.03
    let level_mv = level*1e3
    echo "wake_up: case {$case} settles at $&level_mv mV, not 50 times the input, no figure"
    quit 0
  end
  let band = abs(difference - level) - 0.25m
  meas tran late max band from=$&late_from to=$&stop
  if late = 1e99
    echo "wake_up: the late window of case {$case} was not measured"
    quit 1
  end
  if late > 0
    echo "wake_up: out - vmid of case {$case} still moves at the end of its window, no figure"
    quit 0
  end
  meas tran return when band = 0 cross=last from=$&start to=$&late_from
  if return = 1e99
    let start_band = 1e99
    meas tran start_band find band at=$&start
    if start_band > 0
      echo "wake_up: no return into the band was found in case {$case}"
      quit 1
    end
    let return = start
  end
  let wake_us = (return - start)*1e6
  let level_mv = level*1e3
  echo "wake_{$case}_us = $&wake_us"
  echo "level_{$case}_mv = $&level_mv"
  let wake_up = max(wake_up, wake_us)
  let index = index + 1
end
echo "wake_up_us = $&wake_up"

* Where out and vmid have drifted by the end of case (c)'s 2 ms of pd
foreach name drift_out drift_vmid
  let $name = 1e99
end
meas tran drift_out find v(out) at=4.499m
meas tran drift_vmid find v(vmid) at=4.499m
if (drift_out = 1e99) | (drift_vmid = 1e99)
  echo "wake_up: out and vmid were not read in pd"
  quit 1
end
let drift_out_mv = drift_out*1e3
let drift_vmid_mv = drift_vmid*1e3
let drift_difference_mv = (drift_out - drift_vmid)*1e3
echo "out_in_pd_mv = $&drift_out_mv"
echo "vmid_in_pd_mv = $&drift_vmid_mv"
echo "difference_in_pd_mv = $&drift_difference_mv"
.endc
.end
