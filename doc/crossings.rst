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
netlist: schematic).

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
     - 0.6472
     - 0.5787
     - 0.5234
     - -0.3017
     - -0.2852
     - -0.2736
   * - ss_cold
     - 0.5239
     - 0.481
     - 0.44
     - -0.2719
     - -0.265
     - -0.2583
   * - ss_hot
     - 0.8909
     - 0.7049
     - 0.59
     - -0.4885
     - -0.4058
     - -0.3627
   * - ff_hot
     - 2.189
     - 1.346
     - 0.9639
     - -0.9035
     - -0.5844
     - -0.4523
   * - ff_hot_low_supply
     - 4.968
     - 2.378
     - 1.404
     - -3.028
     - -1.538
     - -0.9181

Verdicts as signoff printed them:

- ``gain_error, missed on the schematic: -3.02831 % (at least -3, at most 3) at ff_hot_low_supply bridge_excitation=0.9; 15 values from -3.0283 to -0.25831, 1 outside``
- ``channel_typical, met on the schematic: 0.647219 % (at most 3) at tt bridge_excitation=0.9; 3 values from 0.52338 to 0.64722``
- ``channel, missed on the schematic: 4.96758 % (at most 3) at ff_hot_low_supply bridge_excitation=0.9; 15 values from 0.44 to 4.9676, 1 outside``

.. cmrange end

.. crossings begin
Crossings of the ranges
-----------------------

Each block's shortest testbench runs once at the crossings that the
specification's ranges allow beyond the five corners
(``signoff sim crossings/tamgauge_crossings.toml startup op loop ac gain channel``,
netlist: schematic).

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
     - 12.06
     - 13.06
     - 12.69
     - 11.43
     - 11.84
     - 12.27
   * - OTA1 margin (mV)
     - 367.6
     - 254.9
     - 179.6
     - 218.9
     - 184.5
     - 137.8
   * - OTA2 margin (mV)
     - 429.7
     - 254.9
     - 179.6
     - 226.5
     - 184.4
     - 137.7
   * - buffer margin (mV)
     - 411.1
     - 241.5
     - 216
     - 243.8
     - 179.8
     - 178.3
   * - bias margin (mV)
     - 527.5
     - 541.9
     - 561.3
     - 424.2
     - 246.5
     - 245.8
   * - PM OTA1 (deg)
     - 89.64
     - 85.63
     - 79.85
     - 75.35
     - 90.25
     - 88
   * - PM OTA2 (deg)
     - 88.51
     - 88.58
     - 88.43
     - 88.39
     - 88.67
     - 88.84
   * - PM buffer (deg)
     - 70.42
     - 71.54
     - 70.35
     - 67.43
     - 69.38
     - 69.59
   * - gain OTA1 (dB)
     - 62.47
     - 61.68
     - 61.19
     - 56.48
     - 57.05
     - 52.69
   * - gain OTA2 (dB)
     - 90.38
     - 89.63
     - 89.32
     - 85.14
     - 85.9
     - 81.32
   * - bandwidth (kHz)
     - 7.27
     - 6.664
     - 8.692
     - 8.527
     - 5.48
     - 5.125
   * - gain error (%)
     - -0.2511
     - -0.2712
     - -0.2812
     - -0.5808
     - -0.3701
     - -0.7254
   * - channel error (%)
     - 0.5637
     - 0.4917
     - 0.5109
     - 0.9555
     - 0.91
     - 1.289

Verdicts as signoff printed them:

- ``gain_error, met on the schematic: -0.725381 % (at least -3, at most 3) at ff_hot_low_supply_high_passives; 6 values from -0.72538 to -0.2511``
- ``bandwidth, met on the schematic: 5.1245 kHz (at least 2) at ff_hot_low_supply_high_passives; 6 values from 5.1245 to 8.6921``
- ``phase_margin_ota1, met on the schematic: 75.3517 deg (at least 55) at ss_hot_low_passives; 6 values from 75.352 to 90.253``
- ``phase_margin_ota2, met on the schematic: 88.387 deg (at least 55) at ss_hot_low_passives; 6 values from 88.387 to 88.84``
- ``phase_margin_buffer, met on the schematic: 67.4282 deg (at least 55) at ss_hot_low_passives; 6 values from 67.428 to 71.542``
- ``reference_startup, met on the schematic: 13.0626 us (at most 100) at tt_cold_low_supply; 6 values from 11.432 to 13.063``
- ``channel_typical, met on the schematic: 1.28909 % (at most 3) at ff_hot_low_supply_high_passives; 6 values from 0.49169 to 1.2891``
- ``channel, met on the schematic: 1.28909 % (at most 3) at ff_hot_low_supply_high_passives; 6 values from 0.49169 to 1.2891``
- ``op_margin_ota1, met on the schematic: 137.8 mV (at least 50) at ff_hot_low_supply_high_passives; 6 values from 137.8 to 367.6``
- ``op_margin_ota2, met on the schematic: 137.7 mV (at least 50) at ff_hot_low_supply_high_passives; 6 values from 137.7 to 429.7``
- ``op_margin_buffer, met on the schematic: 178.3 mV (at least 50) at ff_hot_low_supply_high_passives; 6 values from 178.3 to 411.1``
- ``op_margin_bias, met on the schematic: 245.8 mV (at least 50) at ff_hot_low_supply_high_passives; 6 values from 245.8 to 561.3``
- ``dc_gain_ota1, missed on the schematic: 52.6852 dB (at least 86) at ff_hot_low_supply_high_passives; 6 values from 52.685 to 62.473, 6 outside``
- ``dc_gain_ota2, missed on the schematic: 81.3165 dB (at least 86) at ff_hot_low_supply_high_passives; 6 values from 81.317 to 90.382, 3 outside``
- ``gain_error_samples, missed on the schematic: 86.1552 % (at least -3, at most 3) at ff_hot_high_passives, 3sigma of 30 samples; 12 values from -77.03 to 86.155, 2 outside``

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
     - 89.03
     - 89.02
     - 88.65
     - 88.14
   * - ss_hot
     - 0.780
     - 86.67
     - 86.74
     - 88.61
     - 89.22

Verdicts as signoff printed them for the scaled network:

- ``phase_margin_ota1, met on the schematic: 89.0182 deg (at least 55) at ss_cold``
- ``phase_margin_ota2, met on the schematic: 88.1372 deg (at least 55) at ss_cold``
- ``phase_margin_buffer, met on the schematic: 73.9253 deg (at least 55) at ss_cold``
- ``dc_gain_ota1, missed on the schematic: 63.2816 dB (at least 86) at ss_cold``
- ``dc_gain_ota2, met on the schematic: 90.2904 dB (at least 86) at ss_cold``
- ``phase_margin_ota1, met on the schematic: 86.7373 deg (at least 55) at ss_hot``
- ``phase_margin_ota2, met on the schematic: 89.2212 deg (at least 55) at ss_hot``
- ``phase_margin_buffer, met on the schematic: 70.6421 deg (at least 55) at ss_hot``
- ``dc_gain_ota1, missed on the schematic: 56.8344 dB (at least 86) at ss_hot``
- ``dc_gain_ota2, met on the schematic: 86.0153 dB (at least 86) at ss_hot``

Extra capacitance on fb1
------------------------

A 15.8 x 15.8 um cap_mim_m3_1 (about 0.5 pF) is added from fb1 to vss
at ff_hot. OTA1's phase margin is 78.74 degrees
without it and 77.08 degrees with it.

- ``phase_margin_ota1, met on the schematic: 77.0827 deg (at least 55) at ff_hot``
- ``phase_margin_ota2, met on the schematic: 88.4866 deg (at least 55) at ff_hot``
- ``phase_margin_buffer, met on the schematic: 66.2419 deg (at least 55) at ff_hot``
- ``dc_gain_ota1, missed on the schematic: 53.6043 dB (at least 86) at ff_hot``
- ``dc_gain_ota2, missed on the schematic: 83.1835 dB (at least 86) at ff_hot``

Gain spread over mismatch
-------------------------

The gain testbench runs over 30 fixed-seed mismatch samples at tt.

- ``gain_error, met on the schematic: -0.285245 % (at least -3, at most 3) at tt``
- ``gain_error_samples, met on the schematic: -0.6058066 % (at least -3, at most 3) at tt, 3sigma of 30 samples; 2 values from -0.60581 to -0.022939``

.. crossings end

