tamgauge ac_curve: differential gain into 10 pF, written out as a curve
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

xchannel vdd 0 inp inn out vmid 0 tamgauge_channel
.include benches/nodeset.spice
vsig inp bridge_p dc 0 ac 1

.control
set num_threads=1
save v(out) v(inp) v(inn)
ac dec 40 1 1meg

* -3 dB against the gain at 1 Hz
let gain_db = db(v(out)/(v(inp) - v(inn)))
let reference_db = gain_db[0]
let drop = gain_db - reference_db + 3
let corner = 1e99
meas ac corner when drop = 0 fall=1
if corner = 1e99
  echo "ac_curve: no -3 dB point below 1 MHz"
  quit 1
end
let bandwidth = corner/1e3
echo "bw_khz = $&bandwidth"
echo "gain_db = $&reference_db"

* CURVE
set wr_singlescale
set wr_vecnames
wrdata ac_curve.dat gain_db
.endc
.end
