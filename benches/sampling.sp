tamgauge sampling: the ADC's 10 pF reset at vss, then switched across out and vmid
.include benches/bridge.spice
.include spice/tamgauge_channel.spice

* The ADC's capacitor is switched below, so the fixture's static one is removed.
.param adc_static_capacitance=0

xchannel vdd 0 inp inn out vmid 0 tamgauge_channel

* BRIDGE
* +10 mV from the supply ramp, -10 mV from 1.5 ms
vsig inp bridge_p pwl(0 0 10u 10m 1500u 10m 1510u -10m)

* ADC CLOCKS
* Reset holds both plates at vss until 900 us, the capacitor then samples
* out against vmid until 1.5 ms, and the cycle repeats from 2.4 ms. Edges are
* 10 ns with 100 ns between phases, and the levels ramp with the supply.
vreset reset 0 pwl(0 0 10u {vdd} 900u {vdd} 900.01u 0 1500.1u 0 1500.11u {vdd} 2400u {vdd} 2400.01u 0)
vsample sample 0 pwl(0 0 900.1u 0 900.11u {vdd} 1500u {vdd} 1500.01u 0 2400.1u 0 2400.11u {vdd})
vsample_bar sample_bar 0 pwl(0 0 10u {vdd} 900.1u {vdd} 900.11u 0 1500u 0 1500.01u {vdd} 2400.1u {vdd} 2400.11u 0)

* ADC INPUT
* lvt transmission gates, because regular devices leave a gap near vmid at
* ss_cold (1.62 V): about 3 kOhm at worst, 30 ns with the capacitor
xtop_n out sample top 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15 sets Ron with the pfet
xtop_p out sample_bar top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet for the hole mobility
xbottom_n vmid sample bottom 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the top gate
xbottom_p vmid sample_bar bottom vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the top gate
xreset_top top reset 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full gate drive to vss, under 1 kOhm
xreset_bottom bottom reset 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the top reset
* 3 x 3 units of 23.5 um, 10.1 pF at 2 fF/um2
xcsample1 top bottom sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcsample2 top bottom sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcsample3 top bottom sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcsample4 top bottom sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcsample5 top bottom sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcsample6 top bottom sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcsample7 top bottom sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcsample8 top bottom sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcsample9 top bottom sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5

.control
set num_threads=1
* Trapezoidal integration rings from point to point by a few tenths of a mV
* on the settling tail, the size of the band, so the run uses Gear.
option method=gear
save v(out) v(vmid) v(vdd) v(sample)
tran 0.2u 3m 0 0.5u

let difference = v(out) - v(vmid)
let clock = v(sample) - 0.5*v(vdd)

* SWITCH EDGES AND SETTLED LEVELS
* a measure that finds no event keeps the sentinel
foreach name close_positive close_negative level_positive level_negative
  let $name = 1e99
end
meas tran close_positive when clock = 0 rise=1
meas tran close_negative when clock = 0 rise=2
meas tran level_positive avg difference from=1400u to=1500u
meas tran level_negative avg difference from=2900u to=3000u
foreach name close_positive close_negative level_positive level_negative
  if $name = 1e99
    echo "sampling: $name was not measured"
    quit 1
  end
end
if (level_positive < 0.4) | (level_positive > 0.6) | (level_negative > -0.4) | (level_negative < -0.6)
  echo "sampling: out - vmid is not 50 times the bridge"
  quit 1
end

* ACQUISITION
* Each window must leave the 0.25 mV band after the switch closes and stay
* inside it over the settled window; the acquisition ends where it last
* comes back into the band.
let band_positive = abs(difference - level_positive) - 0.25m
let band_negative = abs(difference - level_negative) - 0.25m
foreach name kick_positive kick_negative late_positive late_negative return_positive return_negative
  let $name = 1e99
end
meas tran kick_positive max band_positive from=$&close_positive to=1400u
meas tran kick_negative max band_negative from=$&close_negative to=2900u
meas tran late_positive max band_positive from=1400u to=1500u
meas tran late_negative max band_negative from=2900u to=3000u
if (kick_positive = 1e99) | (kick_negative = 1e99) | (late_positive = 1e99) | (late_negative = 1e99)
  echo "sampling: a window was not measured"
  quit 1
end
if (kick_positive <= 0) | (kick_negative <= 0)
  echo "sampling: the capacitor never moved out - vmid out of the band"
  quit 1
end
if (late_positive > 0) | (late_negative > 0)
  echo "sampling: out - vmid does not settle within the band"
  quit 1
end
meas tran return_positive when band_positive = 0 cross=last from=$&close_positive to=1400u
meas tran return_negative when band_negative = 0 cross=last from=$&close_negative to=2900u
if (return_positive = 1e99) | (return_negative = 1e99)
  echo "sampling: no return into the band was found"
  quit 1
end

let acquisition_positive = (return_positive - close_positive)*1e6
let acquisition_negative = (return_negative - close_negative)*1e6
let acquisition = max(acquisition_positive, acquisition_negative)
let level_positive_mv = level_positive*1e3
let level_negative_mv = level_negative*1e3
let kick_positive_mv = (kick_positive + 0.25m)*1e3
let kick_negative_mv = (kick_negative + 0.25m)*1e3
echo "acquisition_us = $&acquisition"
echo "acquisition_positive_us = $&acquisition_positive"
echo "acquisition_negative_us = $&acquisition_negative"
echo "level_positive_mv = $&level_positive_mv"
echo "level_negative_mv = $&level_negative_mv"
echo "kick_positive_mv = $&kick_positive_mv"
echo "kick_negative_mv = $&kick_negative_mv"
.endc
.end
