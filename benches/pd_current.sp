tamgauge pd_current: supply current after 4.3 ms of power-down
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid pd tamgauge_channel

* BRIDGE
vsig inp bridge_p pwl(0 0 10u 10m)

* POWER-DOWN INPUT
* High from 600 us, once the channel has settled, through 1 kOhm. The nodes
* that float in pd (out, vmid, fb1 and v1) drift through the network for some
* ms, and their displacement current into the drains on vdd read -0.26 nA
* after 1 ms at tt. The current is therefore averaged after 4.3 ms of pd.
vpd pd_source 0 pwl(0 0 600u 0 600.01u {vdd})
rpd pd_source pd 1k

.control
set num_threads=1
save i(vsupply)

* The power-down current is leakage, a few pA when cold, which is the size of
* the solver's own current tolerance. The run is repeated with abstol ten
* times tighter each time, until two runs agree within 2 %, and the figure is
* the tighter one. gmin is held below the leakage for the same reason.
* Trapezoidal integration rings through the large gate capacitances behind
* the supply's 1 Ohm and reads nA where pA flow, so the run uses Gear.
option gmin=1e-15
option method=gear
let previous = 1e99
let resolved = 0
foreach tolerance 1e-13 1e-14 1e-15 1e-16
  if resolved = 0
    option abstol=$tolerance
    tran 1u 5m 0 5u
    let end_time = time[length(time) - 1]
    if end_time < 4.999m
      echo "pd_current: the transient at abstol $tolerance stopped at $&end_time s"
      quit 1
    end
    let supply = -i(vsupply)
    let average = 1e99
    meas tran average avg supply from=4.9m to=5m
    if average = 1e99
      echo "pd_current: the average at abstol $tolerance was not measured"
      quit 1
    end
    let average_na = average*1e9
    echo "supply current $&average_na nA at abstol $tolerance"
    if abs(average - previous) <= 0.02*abs(average)
      let resolved = 1
    end
    let previous = average
  end
end
if resolved = 0
  echo "pd_current: the average does not settle as abstol tightens"
  quit 1
end
if average <= 0
  echo "pd_current: the supply current is negative, which is the solver's error"
  quit 1
end
echo "pd_current_na = $&average_na"
.endc
.end
