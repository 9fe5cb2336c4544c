tamgauge psrr_curve: supply rejection, written out as a curve
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid 0 tamgauge_channel
.include benches/nodeset.spice
vsig inp bridge_p dc 0 ac 0

.control
set num_threads=1
save v(out) v(vmid) v(inp) v(inn) v(vdd)

* DIFFERENTIAL GAIN
alter vsig acmag=1
ac dec 40 10 1meg
let differential = (v(out) - v(vmid))/(v(inp) - v(inn))
set differential_plot = $curplot

* SUPPLY GAIN
* The ripple enters through the fixture's 1 Ohm, so it is taken per volt at vdd.
alter vsig acmag=0
alter vsupply acmag=1
ac dec 40 10 1meg
alter vsupply acmag=0
let supply = (v(out) - v(vmid))/v(vdd)
let psrr_db = db({$differential_plot}.differential) - db(supply)
let supply_db = db(supply)

* A dead channel gives a ratio that means nothing.
let gain_low = mag({$differential_plot}.differential[0])
if gain_low < 10
  echo "psrr_curve: the channel does not amplify (gain $&gain_low at 10 Hz)"
  quit 1
end

foreach name psrr_100hz psrr_1khz psrr_100khz supply_100hz supply_1khz supply_100khz
  let $name = 1e99
end
meas ac psrr_100hz find psrr_db at=100
meas ac psrr_1khz find psrr_db at=1k
meas ac psrr_100khz find psrr_db at=100k
meas ac supply_100hz find supply_db at=100
meas ac supply_1khz find supply_db at=1k
meas ac supply_100khz find supply_db at=100k
foreach name psrr_100hz psrr_1khz psrr_100khz supply_100hz supply_1khz supply_100khz
  if $name = 1e99
    echo "psrr_curve: $name was not measured"
    quit 1
  end
end

echo "psrr_100hz_db = $&psrr_100hz"
echo "psrr_1khz_db = $&psrr_1khz"
echo "psrr_100khz_db = $&psrr_100khz"
echo "supply_100hz_db = $&supply_100hz"
echo "supply_1khz_db = $&supply_1khz"
echo "supply_100khz_db = $&supply_100khz"
echo "gain = $&gain_low"

* CURVE
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.dat psrr_db
.endc
.end
