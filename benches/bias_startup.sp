tamgauge bias_startup: reference current of the bias block alone after a 10 us supply ramp

* SUPPLY
vsupply vdd_source 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_source vdd 1

* Normal operation: pd at vss. pd_b sees the gate of a small pfet, as the
* OTAs load it.
xbias vdd 0 ibias_ota1 ibias_ota2 ibias_mid 0 pd_b tamgauge_bias
xload_pd_b vdd pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEG LOADS
* The bias diode of each client: the pfet diode of either OTA and the nfet
* diode of the mid-rail buffer. The reference is read through xload_ota1,
* because the block's own devices lose their names in extraction.
xload_ota1 ibias_ota1 ibias_ota1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ota2 ibias_ota2 ibias_ota2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_mid ibias_mid ibias_mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(vdd) v(xbias.sense) @m.xload_ota1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.2u 500u 0 0.5u

let reference = abs(@m.xload_ota1.msky130_fd_pr__pfet_01v8_lvt[id])
let last = length(reference) - 1
let reference_final = reference[last]
let reference_ua = reference_final*1e6
let sense_drop = v(vdd)[last] - v(xbias.sense)[last]
echo "reference current $&reference_ua uA, sense $&sense_drop V under vdd"

* DEAD CORE AND START-UP GUARDS
* A dead core stays within 1% of its own dead value, so the band is checked
* before the settling time. xstart is judged off from its gate, the labelled
* net sense: a regular pfet_01v8 with Vsg under 0.1 V conducts only pA.
if (reference_ua < 0.30) | (reference_ua > 0.85)
  echo "bias_startup: reference current outside 0.30 to 0.85 uA, no figure"
  quit 0
end
if sense_drop > 0.1
  echo "bias_startup: the start-up device is not off at 500 us, no figure"
  quit 0
end

* SETTLING
let outside = abs(reference/reference_final - 1) - 0.01
let settle = 1e99
meas tran settle when outside = 0 cross=last
if settle = 1e99
  echo "bias_startup: no settling point found"
  quit 1
end
let settle_us = settle*1e6
echo "settle_us = $&settle_us"
.endc
.end
