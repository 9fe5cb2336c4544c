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
     - 0.2304
     - 0.2137
     - 0.1984
     - -0.1225
     - -0.118
     - -0.1141
   * - ss_cold
     - 0.2228
     - 0.2068
     - 0.1907
     - -0.1273
     - -0.1231
     - -0.1186
   * - ss_hot
     - 0.2603
     - 0.2368
     - 0.2172
     - -0.1486
     - -0.1404
     - -0.134
   * - ff_hot
     - 0.2872
     - 0.2528
     - 0.2276
     - -0.1392
     - -0.1286
     - -0.121
   * - ff_hot_low_supply
     - 0.414
     - 0.3428
     - 0.2981
     - -0.2373
     - -0.2022
     - -0.1811

Verdicts as signoff printed them:

- ``gain_error, met on the schematic: -0.23727 % (at least -3, at most 3) at ff_hot_low_supply bridge_excitation=0.9; 15 values from -0.23727 to -0.1141``
- ``channel_typical, met on the schematic: 0.23041 % (at most 3) at tt bridge_excitation=0.9; 3 values from 0.19838 to 0.23041``
- ``channel, met on the schematic: 0.41405 % (at most 3) at ff_hot_low_supply bridge_excitation=0.9; 15 values from 0.19065 to 0.41405``

.. cmrange end

.. crossings begin

Crossings of the ranges
-----------------------

Each block's shortest testbench runs once at the crossings that the
specification's ranges allow beyond the five corners
(``signoff sim crossings/tamgauge_crossings.toml startup op loop ac gain channel``,
netlist: tamgauge_ota extracted, tamgauge_bias, tamgauge_midrail, tamgauge_gain_network schematic).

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
     - 12.08
     - 13.1
     - 12.65
     - 11.44
     - 11.85
     - 12.32
   * - OTA1 margin (mV)
     - 422.9
     - 255
     - 179.3
     - 280.8
     - 215.6
     - 214.1
   * - OTA2 margin (mV)
     - 504.2
     - 255
     - 179.3
     - 280.8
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
     - 76.42
     - 75.39
     - 73.16
     - 72.21
     - 77.49
     - 76.78
   * - PM OTA2 (deg)
     - 81.67
     - 82.13
     - 82.23
     - 82.03
     - 81.56
     - 81.9
   * - PM buffer (deg)
     - 69.05
     - 70.15
     - 69.02
     - 66.16
     - 68.01
     - 68.22
   * - gain OTA1 (dB)
     - 80.84
     - 80.13
     - 79.99
     - 79.31
     - 79.65
     - 78.32
   * - gain OTA2 (dB)
     - 95.58
     - 94.81
     - 94.92
     - 94.92
     - 95.21
     - 93.51
   * - bandwidth (kHz)
     - 7.984
     - 7.275
     - 9.472
     - 9.361
     - 6.099
     - 5.712
   * - gain error (%)
     - -0.1181
     - -0.1217
     - -0.1195
     - -0.1557
     - -0.1225
     - -0.1686
   * - channel error (%)
     - 0.2287
     - 0.2041
     - 0.2012
     - 0.2638
     - 0.2424
     - 0.2859

Verdicts as signoff printed them:

- ``gain_error, met on the schematic: -0.16859 % (at least -3, at most 3) at ff_hot_low_supply_high_passives; 6 values from -0.16859 to -0.11807``
- ``bandwidth, met on the schematic: 5.71229 kHz (at least 2) at ff_hot_low_supply_high_passives; 6 values from 5.7123 to 9.4717``
- ``phase_margin_ota1, met on the schematic: 72.2064 deg (at least 55) at ss_hot_low_passives; 6 values from 72.206 to 77.492``
- ``phase_margin_ota2, met on the schematic: 81.5646 deg (at least 55) at ff_hot_high_passives; 6 values from 81.565 to 82.232``
- ``phase_margin_buffer, met on the schematic: 66.1581 deg (at least 55) at ss_hot_low_passives; 6 values from 66.158 to 70.151``
- ``reference_startup, met on the schematic: 13.1029 us (at most 100) at tt_cold_low_supply; 6 values from 11.438 to 13.103``
- ``channel_typical, met on the schematic: 0.285928 % (at most 3) at ff_hot_low_supply_high_passives; 6 values from 0.2012 to 0.28593``
- ``channel, met on the schematic: 0.285928 % (at most 3) at ff_hot_low_supply_high_passives; 6 values from 0.2012 to 0.28593``
- ``op_margin_ota1, met on the schematic: 179.3 mV (at least 50) at ss_cold_low_passives; 6 values from 179.3 to 422.9``
- ``op_margin_ota2, met on the schematic: 179.3 mV (at least 50) at ss_cold_low_passives; 6 values from 179.3 to 504.2``
- ``op_margin_buffer, met on the schematic: 177.2 mV (at least 50) at ff_hot_low_supply_high_passives; 6 values from 177.2 to 413``
- ``op_margin_bias, met on the schematic: 245.6 mV (at least 50) at ff_hot_low_supply_high_passives; 6 values from 245.6 to 561.4``
- ``dc_gain_ota1, missed on the schematic: 78.3241 dB (at least 86) at ff_hot_low_supply_high_passives; 6 values from 78.324 to 80.844, 6 outside``
- ``dc_gain_ota2, met on the schematic: 93.5115 dB (at least 86) at ff_hot_low_supply_high_passives; 6 values from 93.511 to 95.578``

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
     - 77.17
     - 77.38
     - 81.94
     - 79.53
   * - ss_hot
     - 0.780
     - 76.58
     - 76.28
     - 81.61
     - 84.3

Verdicts as signoff printed them for the scaled network:

- ``phase_margin_ota1, met on the schematic: 77.3837 deg (at least 55) at ss_cold``
- ``phase_margin_ota2, met on the schematic: 79.5299 deg (at least 55) at ss_cold``
- ``phase_margin_buffer, met on the schematic: 72.4793 deg (at least 55) at ss_cold``
- ``dc_gain_ota1, missed on the schematic: 81.2566 dB (at least 86) at ss_cold``
- ``dc_gain_ota2, met on the schematic: 94.5878 dB (at least 86) at ss_cold``
- ``phase_margin_ota1, met on the schematic: 76.2808 deg (at least 55) at ss_hot``
- ``phase_margin_ota2, met on the schematic: 84.3032 deg (at least 55) at ss_hot``
- ``phase_margin_buffer, met on the schematic: 69.2571 deg (at least 55) at ss_hot``
- ``dc_gain_ota1, missed on the schematic: 78.0994 dB (at least 86) at ss_hot``
- ``dc_gain_ota2, met on the schematic: 94.7538 dB (at least 86) at ss_hot``

Extra capacitance on fb1
------------------------

A 15.8 x 15.8 um cap_mim_m3_1 (about 0.5 pF) is added from fb1 to vss
at ff_hot. OTA1's phase margin is 72.94 degrees
without it and 72.73 degrees with it.

- ``phase_margin_ota1, met on the schematic: 72.7267 deg (at least 55) at ff_hot``
- ``phase_margin_ota2, met on the schematic: 82.0488 deg (at least 55) at ff_hot``
- ``phase_margin_buffer, met on the schematic: 65.022 deg (at least 55) at ff_hot``
- ``dc_gain_ota1, missed on the schematic: 78.8664 dB (at least 86) at ff_hot``
- ``dc_gain_ota2, met on the schematic: 95.0792 dB (at least 86) at ff_hot``

Gain spread over mismatch
-------------------------

The gain testbench runs over 30 fixed-seed mismatch samples at tt.

- ``gain_error, met on the schematic: -0.11804 % (at least -3, at most 3) at tt``
- ``gain_error_samples, met on the schematic: -0.3746535 % (at least -3, at most 3) at tt, 3sigma of 30 samples; 2 values from -0.37465 to 0.11148``

.. crossings end

