Crossings
=========

This note is written by scripts/crossings.tcl (``make cmrange`` and
``make crossings``), not by hand. Its records run outside CI. Every
figure comes from signoff sim on the netlist named in its section, and
failures are kept as they came.

.. cmrange begin

Input common-mode range
-----------------------

The channel and gain testbenches run with the bridge excited from 0.9,
1.0 and 1.1 V, so the input common mode is 0.45, 0.5 and 0.55 V
(``signoff sim signoff/tamgauge.toml channel gain --at bridge_excitation=0.9,1.0,1.1``,
netlist: tamgauge_ota extracted, tamgauge_bias, tamgauge_midrail, tamgauge_gain_network schematic).

.. list-table:: Channel error_pct and gain error_pct (%)
   :header-rows: 1

   * - Corner
     - channel, 0.45 V
     - channel, 0.5 V
     - channel, 0.55 V
     - gain, 0.45 V
     - gain, 0.5 V
     - gain, 0.55 V
   * - tt
     - 0.2145
     - 0.1988
     - 0.1844
     - -0.1143
     - -0.1101
     - -0.1062
   * - ss_cold
     - 0.2084
     - 0.1932
     - 0.1779
     - -0.1192
     - -0.1151
     - -0.1105
   * - ss_hot
     - 0.2451
     - 0.2229
     - 0.2044
     - -0.14
     - -0.1323
     - -0.1259
   * - ff_hot
     - 0.2657
     - 0.2339
     - 0.2105
     - -0.1292
     - -0.1194
     - -0.1123
   * - ff_hot_low_supply
     - 0.3924
     - 0.3249
     - 0.2827
     - -0.225
     - -0.1914
     - -0.1712

Verdicts as signoff printed them:

- ``gain_error, met on the schematic: -0.22495 % (at least -3, at most 3) at ff_hot_low_supply bridge_excitation=0.9; 15 values from -0.22495 to -0.10618``
- ``channel_typical, met on the schematic: 0.214506 % (at most 3) at tt bridge_excitation=0.9; 3 values from 0.18442 to 0.21451``
- ``channel, met on the schematic: 0.392394 % (at most 3) at ff_hot_low_supply bridge_excitation=0.9; 15 values from 0.17787 to 0.39239``

.. cmrange end

.. crossings begin

Crossings of the ranges
-----------------------

Each block's shortest testbench runs once at the crossings that the
specification's ranges allow beyond the five corners
(``signoff sim crossings/tamgauge_crossings.toml startup op loop ac gain channel``,
netlist: tamgauge_ota extracted, tamgauge_bias, tamgauge_midrail, tamgauge_gain_network schematic). The crossings are these, with the passives
(res_high_po, res_xhigh_po and MIM) at their typical, high or low card.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - typical
   * - tt_cold_low_supply
     - tt
     - 1.62 V
     - -40 C
     - typical
   * - ss_cold_low_passives
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_hot_low_passives
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ff_hot_high_passives
     - ff
     - 1.98 V
     - 125 C
     - high
   * - ff_hot_low_supply_high_passives
     - ff
     - 1.62 V
     - 125 C
     - high

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Figure
     - ff_cold
     - tt_cold_low_supply
     - ss_cold_low_passives
     - ss_hot_low_passives
     - ff_hot_high_passives
     - ff_hot_low_supply_high_passives
   * - start-up (us)
     - 12.07
     - 13.07
     - 12.66
     - 11.42
     - 11.83
     - 12.29
   * - OTA1 margin (mV)
     - 422.9
     - 255.1
     - 179.3
     - 281.4
     - 215.6
     - 214.1
   * - OTA2 margin (mV)
     - 504.3
     - 255.1
     - 179.3
     - 281.4
     - 215.6
     - 214.1
   * - buffer margin (mV)
     - 413
     - 242.6
     - 216.9
     - 244.5
     - 178.3
     - 177.2
   * - bias margin (mV)
     - 527.4
     - 541.9
     - 561.4
     - 424.3
     - 246.3
     - 245.6
   * - PM OTA1 (deg)
     - 75.48
     - 74.48
     - 72.15
     - 70.94
     - 76.42
     - 75.73
   * - PM OTA2 (deg)
     - 84.03
     - 84.11
     - 83.65
     - 83.18
     - 84.18
     - 84.21
   * - PM buffer (deg)
     - 71.69
     - 72.78
     - 71.59
     - 68.47
     - 70.59
     - 70.79
   * - gain OTA1 (dB)
     - 85.32
     - 84.65
     - 84.55
     - 83.87
     - 84.13
     - 82.83
   * - gain OTA2 (dB)
     - 95.98
     - 95.21
     - 95.33
     - 95.35
     - 95.63
     - 93.91
   * - bandwidth (kHz)
     - 7.772
     - 7.149
     - 9.41
     - 9.251
     - 5.859
     - 5.526
   * - gain error (%)
     - -0.1106
     - -0.1136
     - -0.1111
     - -0.1469
     - -0.114
     - -0.1589
   * - channel error (%)
     - 0.2133
     - 0.1904
     - 0.1873
     - 0.249
     - 0.2251
     - 0.2698

Verdicts as signoff printed them:

- ``gain_error, met on the schematic: -0.15893 % (at least -3, at most 3) at ff_hot_low_supply_high_passives; 6 values from -0.15893 to -0.11056``
- ``bandwidth, met on the schematic: 5.52578 kHz (at least 2) at ff_hot_low_supply_high_passives; 6 values from 5.5258 to 9.4103``
- ``phase_margin_ota1, met on the schematic: 70.9448 deg (at least 55) at ss_hot_low_passives; 6 values from 70.945 to 76.42``
- ``phase_margin_ota2, met on the schematic: 83.1836 deg (at least 55) at ss_hot_low_passives; 6 values from 83.184 to 84.213``
- ``phase_margin_buffer, met on the schematic: 68.474 deg (at least 55) at ss_hot_low_passives; 6 values from 68.474 to 72.781``
- ``reference_startup, met on the schematic: 13.0663 us (at most 100) at tt_cold_low_supply; 6 values from 11.418 to 13.066``
- ``channel_typical, met on the schematic: 0.269815 % (at most 3) at ff_hot_low_supply_high_passives; 6 values from 0.18732 to 0.26982``
- ``channel, met on the schematic: 0.269815 % (at most 3) at ff_hot_low_supply_high_passives; 6 values from 0.18732 to 0.26982``
- ``op_margin_ota1, met on the schematic: 179.3 mV (at least 50) at ss_cold_low_passives; 6 values from 179.3 to 422.9``
- ``op_margin_ota2, met on the schematic: 179.3 mV (at least 50) at ss_cold_low_passives; 6 values from 179.3 to 504.3``
- ``op_margin_buffer, met on the schematic: 177.2 mV (at least 50) at ff_hot_low_supply_high_passives; 6 values from 177.2 to 413``
- ``op_margin_bias, met on the schematic: 245.6 mV (at least 50) at ff_hot_low_supply_high_passives; 6 values from 245.6 to 561.4``
- ``dc_gain_ota1, missed on the schematic: 82.8284 dB (at least 86) at ff_hot_low_supply_high_passives; 6 values from 82.828 to 85.32, 6 outside``
- ``dc_gain_ota2, met on the schematic: 93.9108 dB (at least 86) at ff_hot_low_supply_high_passives; 6 values from 93.911 to 95.981``

Network temperature coefficient
-------------------------------

ngspice drops res_xhigh_po's temperature coefficient, so the loop
testbench runs again with every network unit's length scaled by
1 + tc1 (T - 25) + tc2 (T - 25)^2, tc1 = -1.47e-3 - 5e-7 rsh and
tc2 = 2.7e-6 per K, taking rsh as 2 kOhm. The length scale also
scales the units' body capacitance, which the real coefficient does not.

.. list-table:: Phase margin with the network scaled (deg)
   :header-rows: 1

   * - Corner
     - Scale
     - OTA1, as simulated
     - OTA1, scaled
     - OTA2, as simulated
     - OTA2, scaled
   * - ss_cold
     - 1.172
     - 76.32
     - 76.44
     - 84.53
     - 83.57
   * - ss_hot
     - 0.780
     - 75.5
     - 75.4
     - 84.12
     - 85.45

Verdicts as signoff printed them for the scaled network:

- ``phase_margin_ota1, met on the schematic: 76.4393 deg (at least 55) at ss_cold``
- ``phase_margin_ota2, met on the schematic: 83.5711 deg (at least 55) at ss_cold``
- ``phase_margin_buffer, met on the schematic: 75.128 deg (at least 55) at ss_cold``
- ``dc_gain_ota1, missed on the schematic: 85.5364 dB (at least 86) at ss_cold``
- ``dc_gain_ota2, met on the schematic: 94.915 dB (at least 86) at ss_cold``
- ``phase_margin_ota1, met on the schematic: 75.3954 deg (at least 55) at ss_hot``
- ``phase_margin_ota2, met on the schematic: 85.4472 deg (at least 55) at ss_hot``
- ``phase_margin_buffer, met on the schematic: 71.8784 deg (at least 55) at ss_hot``
- ``dc_gain_ota1, missed on the schematic: 82.8518 dB (at least 86) at ss_hot``
- ``dc_gain_ota2, met on the schematic: 95.2687 dB (at least 86) at ss_hot``

Extra capacitance on fb1
------------------------

A 15.8 x 15.8 um cap_mim_m3_1 (about 0.5 pF) is added from fb1 to vss
at ff_hot. OTA1's phase margin is 71.7 degrees
without it and 71.54 degrees with it.

- ``phase_margin_ota1, met on the schematic: 71.5434 deg (at least 55) at ff_hot``
- ``phase_margin_ota2, met on the schematic: 83.249 deg (at least 55) at ff_hot``
- ``phase_margin_buffer, met on the schematic: 67.2194 deg (at least 55) at ff_hot``
- ``dc_gain_ota1, missed on the schematic: 83.4213 dB (at least 86) at ff_hot``
- ``dc_gain_ota2, met on the schematic: 95.5467 dB (at least 86) at ff_hot``

Gain spread over mismatch
-------------------------

The gain testbench runs over 30 fixed-seed mismatch samples at tt.

- ``gain_error, met on the schematic: -0.1101 % (at least -3, at most 3) at tt``
- ``gain_error_samples, met on the schematic: -0.5035194 % (at least -3, at most 3) at tt, 3sigma of 30 samples; 2 values from -0.50352 to 0.23556``

.. crossings end

