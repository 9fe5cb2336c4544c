Ratio error of the gain network (attempt 1)
===========================================

The ratio error e = R2 R4/(R1 R3) - 1 sets the ratio term of the channel's
common-mode gain. Figures are from the cmrr testbench over its 30 fixed-seed
mismatch samples, with the four blocks extracted, unless stated.

- Symptom: with R3 and R4 on the narrow 1 MOhm unit (res_xhigh_po_0p35,
  0.35 by 135.6 um), e had a sigma of 0.154 % (0.129 % in the run on four
  extracted blocks) against 0.117 % before the narrow unit. Its worst
  sample at tt, e = -0.40 %, reached 77.35 dB, and 30 of 150 samples fell
  under 80 dB over the five corners.
- Cause: each arm's mismatch follows its body area. R1 and R2 hold 49 units
  of 0.69 by 317 um (10,700 um2 an arm), R3 and R4 49 units of the narrow
  unit (2,330 um2 an arm), so the output arms carried twice the sigma of
  the feedback arms. The narrow unit was chosen to hold R4's body RC near
  12 us inside OTA2's loop. For a given R4 the body RC grows with the
  width squared and the sigma falls only with the width.
- Change tried: R3 and R4 use R1's unit (res_xhigh_po_0p69, 0.69 by 317 um), so
  the four arms are the same 49 units of one device
  (scripts/gain_network.tcl, and the output array's unit and pitch in
  layout/tamgauge_gain_network.tcl). R4's body RC rises to about 48 us. The
  capacitors and the drawn order are unchanged. Since R3's body now equals
  R2's, Z3 follows Z2 above DC as well, which helps the supply rejection.

Results with R1's unit for every arm
------------------------------------

e over the 30 samples has a sigma of 0.102 % at every corner, against the
0.12 % aimed at.

.. list-table:: Supply rejection (psrr testbench)
   :header-rows: 1

   * - Corner
     - psrr_100hz (dB, at least 74)
     - psrr_1khz (dB, at least 54)
     - psrr_100khz (dB, at least 20)
   * - tt
     - 80.43
     - 60.26
     - 25.08
   * - ss_cold
     - 78.50
     - 58.21
     - 25.11
   * - ss_hot
     - 78.67
     - 58.39
     - 24.92
   * - ff_hot
     - 82.50
     - 62.41
     - 25.05
   * - ff_hot_low_supply
     - 81.66
     - 61.57
     - 24.53

Before the change the worst values were 75.03, 55.00 and 24.57 dB.

.. list-table:: Phase margins (degrees, at least 55)
   :header-rows: 1

   * - Corner
     - OTA1 (loop)
     - OTA2 (loop)
     - buffer (loop)
     - network_loop, OTA1
     - network_loop, OTA2
   * - tt
     - 73.59
     - 72.94
     - 71.17
     - 73.43
     - 72.95
   * - ss_cold
     - 75.32
     - 72.60
     - 75.21
     - 73.78
     - 73.53
   * - ss_hot
     - 74.44
     - 72.19
     - 72.13
     - 70.93
     - 74.00
   * - ff_hot
     - 70.70
     - 73.41
     - 67.81
     - 71.05
     - 73.11
   * - ff_hot_low_supply
     - 70.19
     - 73.74
     - 68.00
     - 68.31
     - 74.74

OTA2's margin in the channel falls from 83.4 to 72.2 degrees at worst, and
the network row keeps its worst of 68.3 degrees at ff_hot_low_supply, set by
OTA1. R4's body also lowers the feedback factor of OTA2's loop above its
crossover, and the channel's bandwidth rises from 5.69 to 7.27 kHz at worst
(ac testbench, ss_cold), 9.13 kHz at tt.

.. list-table:: CMRR, worst of 30 samples (cmrr testbench, read on out - vmid and on out alone)
   :header-rows: 1

   * - Corner
     - cmrr_db (dB)
     - cmrr_out_db (dB)
     - Samples under 80 dB, cmrr_db
     - Worst sample's leading term
   * - tt
     - 82.36
     - 80.57
     - 0
     - OTA1
   * - ss_cold
     - 81.44
     - 79.78
     - 0
     - OTA2
   * - ss_hot
     - 81.49
     - 79.88
     - 0
     - OTA2
   * - ff_hot
     - 79.31
     - 77.99
     - 3
     - OTA2
   * - ff_hot_low_supply
     - 75.87
     - 74.93
     - 5
     - OTA1

e runs from -0.18 to +0.20 % and its term reaches 2.0e-3 at most, so the
OTAs' terms set every worst sample (OTA1's 6.1e-3 in sample 8 at
ff_hot_low_supply).

The slower R4 lengthens the sampling tail. acquisition_time reads 137.9 us at
tt and 183.0 us at worst (ss_cold), against 135.1 us before and a limit of
200 us (sampling testbench). input_noise is unchanged (1.411 uVrms at tt,
1.534 at ss_hot). The model testbench read R4 0.2 % high, because at 1 kHz a
48 us body lowers an arm's conductance by 7 (w R C)^2/360, and model_gain
reached 0.45 % at ss_hot against 0.5 %. scripts/model_fit.tcl now takes that
share out of each arm, and model_gain is 0.065 % at worst.

The network grows from 122,956 to 209,150 um2, because the output array
takes the feedback array's height and pitch. ``signoff run
signoff/tamgauge_gain_network.toml`` ends SIGNOFF PASS (DRC, LVS,
network_loop at five corners, fault network_unit_arm caught).

Verdict
-------

Not kept. e's sigma reaches 0.102 %, and every supply-rejection row and
every phase margin holds at the five corners, but the slower R4 costs the
settling tails that the power-down mode needs. On the channel with the
power-down switches (four blocks extracted, ss_cold), wake_up_time reads
306.0 us in case (a) and 300.9 us in case (c) against 243.8 and 220.8 us on
the narrow unit, over the limit of 300 us, and acquisition_time 184.3 us
against 133.8 us (``signoff sim signoff/tamgauge.toml wake_up --corner
ss_cold`` and the same for sampling, each run on both networks). The network
keeps the narrow unit for R3 and R4, and e's sigma stays near 0.13 %. The
correction of scripts/model_fit.tcl for the distributed body stays, since it
holds for the narrow unit too. A lower network impedance, which the gain
mode revisits, is the way left to a smaller e without a slower R4.
