tamgauge currents: settled supply current of each block in the running channel
.include benches/bridge.spice
vsig inp bridge_p dc 0

* CHANNEL FROM ITS BLOCKS
* Wired as tamgauge_channel wires them, except that every block takes vdd
* and vss through its own 0 V source. The sources only read the block's
* current and carry no signal.
xbias vdd_bias vss_bias ibias_ota1 ibias_ota2 ibias_mid vss_bias pd_b tamgauge_bias
xmid vdd_mid vss_mid ibias_mid vmid vmid vss_mid tamgauge_midrail
xota1 vdd_ota1 vss_ota1 inn fb1 v1 ibias_ota1 vss_ota1 pd_b tamgauge_ota
xota2 vdd_ota2 vss_ota2 inp fb2 out ibias_ota2 vss_ota2 pd_b tamgauge_ota
xnetwork v1 fb1 vmid fb2 out 0 tamgauge_gain_network

vdd_bias vdd vdd_bias dc 0
vdd_mid vdd vdd_mid dc 0
vdd_ota1 vdd vdd_ota1 dc 0
vdd_ota2 vdd vdd_ota2 dc 0
vss_bias vss_bias 0 dc 0
vss_mid vss_mid 0 dc 0
vss_ota1 vss_ota1 0 dc 0
vss_ota2 vss_ota2 0 dc 0

.control
set num_threads=1
save i(vsupply) i(vdd_bias) i(vdd_mid) i(vdd_ota1) i(vdd_ota2) i(vss_ota1) i(vss_ota2)
tran 1u 600u 0 2u

* SETTLED WINDOW
* a measure that finds no window keeps the sentinel
foreach name total bias mid ota1 ota2 ota1_vss ota2_vss
  let $name = 1e99
end
meas tran total avg i(vsupply) from=500u to=600u
meas tran bias avg i(vdd_bias) from=500u to=600u
meas tran mid avg i(vdd_mid) from=500u to=600u
meas tran ota1 avg i(vdd_ota1) from=500u to=600u
meas tran ota2 avg i(vdd_ota2) from=500u to=600u
meas tran ota1_vss avg i(vss_ota1) from=500u to=600u
meas tran ota2_vss avg i(vss_ota2) from=500u to=600u
foreach name total bias mid ota1 ota2 ota1_vss ota2_vss
  if $name = 1e99
    echo "currents: window $name was not measured"
    quit 1
  end
end

* Each OTA's bias diode current leaves through its ibias pin into the bias
* block, so it is the OTA's vdd current less its vss current.
let total_ua = -total*1e6
let bias_ua = bias*1e6
let mid_ua = mid*1e6
let ota1_ua = ota1*1e6
let ota2_ua = ota2*1e6
let ota1_diode_ua = (ota1 - ota1_vss)*1e6
let ota2_diode_ua = (ota2 - ota2_vss)*1e6
let blocks_ua = bias_ua + mid_ua + ota1_ua + ota2_ua
if (total_ua < 1) | (abs(blocks_ua - total_ua) > 0.01*total_ua)
  echo "currents: the blocks draw $&blocks_ua uA against $&total_ua uA from the supply"
  quit 1
end
echo "idd_total_ua = $&total_ua"
echo "idd_bias_ua = $&bias_ua"
echo "idd_midrail_ua = $&mid_ua"
echo "idd_ota1_ua = $&ota1_ua"
echo "idd_ota2_ua = $&ota2_ua"
echo "ibias_ota1_ua = $&ota1_diode_ua"
echo "ibias_ota2_ua = $&ota2_diode_ua"
.endc
.end
