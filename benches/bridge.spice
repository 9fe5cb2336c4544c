* BRIDGE AND SUPPLY FIXTURE
* Four 5 kOhm arms from a 1.0 V excitation, ramped with the supply in a
* transient and steady in DC and AC runs. Each deck places its own vsig
* from bridge_p to inp. vcm lifts the whole bridge. The arms are plain
* resistors because the bridge is the sensor's bench model, and the noise
* deck switches their noise off with bridge_noisy=0.

.param bridge_noisy=1 bridge_excitation=1.0 adc_static_capacitance=10p

vsupply vdd_source 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_source vdd 1

vexcite excite bridge_bottom dc {bridge_excitation} pwl(0 0 10u {bridge_excitation})
vcm bridge_bottom 0 dc 0
rbridge_top_p excite bridge_p 5k noisy={bridge_noisy}
rbridge_bottom_p bridge_p bridge_bottom 5k noisy={bridge_noisy}
rbridge_top_n excite inn 5k noisy={bridge_noisy}
rbridge_bottom_n inn bridge_bottom 5k noisy={bridge_noisy}

* ADC sampling capacitor
* The sampling testbench switches the ADC's capacitor itself and sets this to 0.
cadc out 0 {adc_static_capacitance}
