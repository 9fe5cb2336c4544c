Supply rejection
================

The ADC samples out against vmid, so the channel's supply rejection is the
differential gain over the gain from vdd to out - vmid, both from one AC run
with the ripple fed through the supply fixture's 1 Ohm (psrr testbench). The
project holds it at every corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
   * - psrr_100hz
     - at least 74 dB
   * - psrr_1khz
     - at least 54 dB
   * - psrr_100khz
     - at least 20 dB

Every figure below comes from ``signoff sim signoff/tamgauge.toml`` at the
named corner, with both OTAs extracted and the bias, gain network and
mid-rail blocks as schematics.

Paths
-----

The psrr_split testbench feeds each block from its own 0 V source, so one AC
run ripples one block's supply alone. Each path's figure is the differential
gain over that path's gain to out - vmid, so the paths read like the rows.

- vmid: the divider sets vmid at vdd/2 and the buffer passes it on. The
  output must follow vmid through R1 and both loops, so any lag in the
  channel shows as ripple on out - vmid.
- Wells: OTA1's input pair couples its n-well into fb1, and OTA2's into fb2,
  through the pair's gate-to-body capacitance, about 1.3 pF a side. The testbench gives each
  well's term as its gain from the well times the ripple that reaches the
  well through its filter.
- Each OTA apart from its well: the mirrors and the second stage.
- The mid-rail buffer and the bias block.

The vmid floor
--------------

With vmid driven, out - vmid = vmid (K H - 1), where H is the channel's
normalized response and K = (Z2/Z1)(Z4/Z3) the balance of the network. With
K = 1 and one pole at the -3 dB bandwidth BW, the error is vmid f/BW while
the differential gain is 50. With vmid = vdd/2 this gives

.. math::

   \mathrm{PSRR} = \frac{50}{0.5\,f/\mathrm{BW}} = 100\,\frac{\mathrm{BW}}{f}

which is 55.1 dB at 1 kHz at ss_cold (BW = 5.67 kHz). A lead in K can pass
it, but in a lumped network the vmid error K H - 1 and the input common-mode
gain H (1 - K) sum to H - 1, so whatever the vmid path gains beyond the floor
the common-mode rejection at AC loses. We size the network to reach the floor
and no further.

OTA2's loop is not a single pole. The pair's 1.9 pF on fb2 puts a pole in its
feedback factor, which lifts the -3 dB bandwidth above the loop's crossover
(5.93 against 4.91 kHz at ss_cold with the first repair, ac and loop
testbenches), while the lag at 1 kHz follows the crossover more closely.
With K balanced for the network alone, the vmid path therefore sat 1.1 to
1.3 dB below 100 BW/f at every corner.

Wells
-----

A current i1 that OTA1's well drives into fb1 leaves through Z2, since fb1
follows inn, and reaches out as i1 Z2 Z4/Z3. OTA2's current i2 into fb2
reaches out as -i2 Z4. The two OTAs and their well filters are identical, so
i1 = i2, and the terms cancel exactly when Z2 = Z3. The cancellation carries
the whole figure at 1 kHz, where the well filter's pole near 6 kHz leaves
each term near 40 dB. It must therefore hold in phase as well as in size.

Fixes
-----

The first repair filtered the wells and set the network's balance:

- The pair's n-well takes vdd through 7.3 MOhm of res_xhigh_po_0p35 and
  3.6 pF of MIM, a pole near 6 kHz. Only the well's leakage flows in the
  resistor. The power-down mode later cut the string to 1.76 MOhm (a pole
  near 25 kHz), because every pd edge kicks the well and its relaxation
  entered the wake-up time. psrr_100khz lost about 0.5 dB (24.06 dB at
  ff_hot_low_supply, four blocks extracted).
- R3 was made equal to R2 (1 MOhm) so that the wells' currents cancel.
- xcbal (fb1 to vmid) gives R1 the lead of R2 Cf and of R1's own body.

That lifted psrr_100khz from 5.5 to 8.5 dB to 20.0 to 21.2 dB, but psrr_1khz
fell to 51.7 dB at ss_cold. Cf lies across R2 and nothing lay across R3, so
Z2 lagged Z3 by atan(2 pi f R2 Cf), 6.0 degrees at 1 kHz at ss_cold. The
wells' terms stood 173.8 degrees apart, and their residual near 59.5 dB added
to the vmid term.

The second step, the current design, completes the symmetry and sizes the
balance:

- C3, a copy of Cf (80.5 um square), lies across R3, so Z3 = Z2 at every
  frequency and corner, because Cf and C3 are the same MIM and R2 and R3 the
  same res_xhigh_po.
- C4, 1/49 of C3's area (11.5 um square), lies across R4. R4 C4 = R3 C3
  keeps OTA2's gain from v1 at R4/R3 at every frequency. The bottom plates of
  C3 and C4 sit on v1 and out, the OTAs' outputs, rather than on fb2.
- xcbal grows from 14.6 to 15.5 um a side, which lifts R1 C1 from 20.9 to
  23.5 us at tt, 1.8 us beyond the 21.7 us that R2 Cf and R1's body lag ask
  for. The lead makes up the lag of OTA2's loop beyond its bandwidth, so the
  vmid path reaches 100 BW/f at every corner.

The balance capacitor alone did not pass (Failures, "Supply rejection at
1 kHz, balance capacitor alone"). It brought the vmid path to within 0.25 dB
of the floor, but the wells' residual held psrr_1khz at 52.3 dB at ss_cold.

Results
-------

The design before the well filter is commit 0b40898 with the psrr testbench
added to it. The first repair is the well filter with R3 = R2 and the first
xcbal, and current is the design now in the netlists.

.. list-table:: PSRR per corner (psrr testbench, OTA extracted)
   :header-rows: 1

   * - Corner
     - Design
     - 100 Hz (dB)
     - 1 kHz (dB)
     - 100 kHz (dB)
   * - tt
     - before
     - 77.15
     - 56.85
     - 6.84
   * - tt
     - first repair
     - 76.23
     - 54.48
     - 21.13
   * - tt
     - current
     - 77.13
     - 57.11
     - 24.56
   * - ss_cold
     - before
     - 75.30
     - 54.78
     - 5.47
   * - ss_cold
     - first repair
     - 74.11
     - 51.68
     - 21.22
   * - ss_cold
     - current
     - 74.95
     - 54.92
     - 24.56
   * - ss_hot
     - before
     - 77.89
     - 57.11
     - 5.90
   * - ss_hot
     - first repair
     - 74.21
     - 51.99
     - 20.05
   * - ss_hot
     - current
     - 75.07
     - 55.04
     - 24.37
   * - ff_hot
     - before
     - 79.17
     - 59.00
     - 8.51
   * - ff_hot
     - first repair
     - 78.59
     - 57.43
     - 21.10
   * - ff_hot
     - current
     - 79.54
     - 59.52
     - 24.59
   * - ff_hot_low_supply
     - before
     - 78.08
     - 57.93
     - 7.92
   * - ff_hot_low_supply
     - first repair
     - 78.04
     - 56.86
     - 20.44
   * - ff_hot_low_supply
     - current
     - 78.93
     - 58.91
     - 24.06

Every row is met at every corner in the current design. The least margins are
0.92 dB on psrr_1khz and 0.95 dB on psrr_100hz, both at ss_cold, and
4.06 dB on psrr_100khz at ff_hot_low_supply.

.. list-table:: The vmid path against its floor at 1 kHz in the current design (ac and psrr_split testbenches, OTA extracted)
   :header-rows: 1

   * - Corner
     - BW (kHz)
     - 100 BW/f (dB)
     - vmid path (dB)
     - psrr_1khz (dB)
   * - tt
     - 7.22
     - 57.17
     - 57.25
     - 57.11
   * - ss_cold
     - 5.67
     - 55.08
     - 55.10
     - 54.92
   * - ss_hot
     - 5.74
     - 55.17
     - 55.19
     - 55.04
   * - ff_hot
     - 9.39
     - 59.46
     - 59.65
     - 59.52
   * - ff_hot_low_supply
     - 8.85
     - 58.94
     - 59.04
     - 58.91

Split per path
--------------

With the first repair the wells' terms stood 6.2 degrees short of opposition
at 1 kHz at ss_cold, and their residual pulled the total 2.6 dB under the
vmid path:

.. list-table:: Split at 1 kHz with the first repair (psrr_split testbench, OTA extracted), dB and phase of the supply gain
   :header-rows: 1

   * - Path
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_low_supply
   * - vmid (divider)
     - 56.4
     - 54.3
     - 54.4
     - 58.7
     - 58.2
   * - mid-rail buffer
     - 94.7
     - 91.3
     - 93.1
     - 98.1
     - 97.3
   * - bias block
     - 113.1
     - 112.6
     - 108.4
     - 114.7
     - 113.7
   * - OTA1's well
     - 42.0 (58.1 deg)
     - 40.2 (50.2 deg)
     - 41.0 (50.8 deg)
     - 44.1 (65.2 deg)
     - 43.6 (64.3 deg)
   * - OTA2's well
     - 42.0 (-117.0 deg)
     - 40.1 (-123.6 deg)
     - 40.9 (-123.0 deg)
     - 44.1 (-111.1 deg)
     - 43.6 (-112.0 deg)
   * - OTA1 apart from its well
     - 85.1
     - 81.3
     - 82.1
     - 85.3
     - 83.1
   * - OTA2 apart from its well
     - 85.5
     - 81.7
     - 82.6
     - 85.6
     - 83.5
   * - all together
     - 54.5
     - 51.7
     - 52.0
     - 57.4
     - 56.9


In the current design the wells' terms stand 179.8 to 179.9 degrees apart at
1 kHz at every corner, with equal size, and the total sits 0.12 to 0.18 dB
under the vmid path. The two OTAs' own terms cancel in the same way, because
an identical error at both inverting inputs acts as common mode. The buffer
and the bias block are 37 dB or more below the vmid path at 1 kHz.

.. list-table:: Split at 1 kHz in the current design (psrr_split testbench, OTA extracted), dB and phase of the supply gain
   :header-rows: 1

   * - Path
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_low_supply
   * - vmid (divider)
     - 57.3
     - 55.1
     - 55.2
     - 59.6
     - 59.0
   * - mid-rail buffer
     - 95.6
     - 92.1
     - 93.9
     - 99.1
     - 98.2
   * - bias block
     - 130.3
     - 128.0
     - 130.8
     - 135.3
     - 136.2
   * - OTA1's well
     - 42.0 (58.0 deg)
     - 40.2 (50.0 deg)
     - 41.0 (50.6 deg)
     - 44.1 (65.2 deg)
     - 43.6 (64.2 deg)
   * - OTA2's well
     - 42.0 (-121.8 deg)
     - 40.2 (-129.8 deg)
     - 41.0 (-129.2 deg)
     - 44.1 (-114.7 deg)
     - 43.6 (-115.6 deg)
   * - OTA1 apart from its well
     - 85.1
     - 81.3
     - 82.1
     - 85.3
     - 83.1
   * - OTA2 apart from its well
     - 85.2
     - 81.4
     - 82.3
     - 85.4
     - 83.2
   * - all together
     - 57.1
     - 54.9
     - 55.0
     - 59.5
     - 58.9


At 100 Hz the picture is the same, with each well's term about 19 dB smaller
and the vmid path again at the floor:

.. list-table:: Split at 100 Hz in the current design (psrr_split testbench, OTA extracted), dB
   :header-rows: 1

   * - Path
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_low_supply
   * - vmid (divider)
     - 77.2
     - 75.1
     - 75.2
     - 79.6
     - 79.0
   * - mid-rail buffer
     - 115.6
     - 112.1
     - 113.9
     - 119.1
     - 118.2
   * - bias block
     - 132.8
     - 130.1
     - 138.2
     - 140.3
     - 148.0
   * - OTA1's well
     - 61.5
     - 59.4
     - 60.2
     - 63.8
     - 63.3
   * - OTA2's well
     - 61.5
     - 59.4
     - 60.2
     - 63.8
     - 63.3
   * - OTA1 apart from its well
     - 88.5
     - 83.5
     - 86.7
     - 89.2
     - 86.6
   * - OTA2 apart from its well
     - 88.6
     - 83.6
     - 86.9
     - 89.3
     - 86.9
   * - all together
     - 77.1
     - 75.0
     - 75.1
     - 79.5
     - 78.9


At 100 kHz neither loop has gain. The vmid path, which the divider's own pole
near 39 kHz already filters, sets the total. The new arm capacitors lifted
psrr_100khz by 3.3 to 4.3 dB against the first repair, 1.5 to 2.2 dB of it in
the vmid path and the rest from the wells, whose terms fell from about 10 dB
to 23.7 dB or more below the vmid path.

.. list-table:: Split at 100 kHz in the current design (psrr_split testbench, OTA extracted), dB
   :header-rows: 1

   * - Path
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_low_supply
   * - vmid (divider)
     - 24.8
     - 24.9
     - 24.7
     - 24.8
     - 24.3
   * - mid-rail buffer
     - 48.0
     - 45.3
     - 46.5
     - 50.5
     - 49.8
   * - bias block
     - 62.0
     - 57.5
     - 55.3
     - 64.9
     - 62.8
   * - OTA1's well
     - 50.9
     - 53.1
     - 53.7
     - 48.5
     - 48.2
   * - OTA2's well
     - 51.4
     - 53.6
     - 54.3
     - 49.0
     - 48.7
   * - OTA1 apart from its well
     - 59.3
     - 54.6
     - 56.3
     - 59.2
     - 57.0
   * - OTA2 apart from its well
     - 59.9
     - 54.9
     - 56.7
     - 60.0
     - 57.9
   * - all together
     - 24.5
     - 24.5
     - 24.4
     - 24.6
     - 24.0

Other rows
----------

The arm capacitors change OTA2's feedback factor near its crossover, and the
larger xcbal loads fb1 a little more. The table compares the first repair
with the current design (loop, ac, gain, noise and cmrr testbenches, OTA
extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - First repair
     - Current
   * - OTA1 phase margin (deg)
     - tt, ss_cold, ff_hot_low_supply
     - 75.9, 77.5, 72.8
     - 74.6, 76.3, 71.2
   * - OTA2 phase margin (deg)
     - tt, ss_cold, ff_hot_low_supply
     - 81.5, 81.7, 81.3
     - 84.0, 84.5, 83.3
   * - Buffer phase margin (deg)
     - tt, ss_cold, ff_hot_low_supply
     - 70.5, 74.9, 67.2
     - 70.8, 75.1, 67.4
   * - Bandwidth (kHz)
     - tt, ss_cold, ss_hot, ff_hot, ff_hot_low_supply
     - 7.53, 5.93, 6.06, 9.83, 9.22
     - 7.22, 5.67, 5.74, 9.39, 8.85
   * - Gain error (%)
     - ss_cold
     - -0.115
     - -0.115
   * - Input noise, 0.1 to 10 Hz (uVrms)
     - ss_cold
     - 1.340
     - 1.340
   * - CMRR, worst of 30 samples (dB)
     - tt
     - 78.98 (sample 21)
     - 77.35 (sample 25)

Above about 10 kHz C3 and C4 divide with fb2's own capacitance, which lowers
OTA2's feedback factor by about 1 dB. Its crossover falls by about 4 %, the
bandwidth follows, and its phase margin rises by 2.5 to 2.8 degrees. OTA1
loses 1.2 to 1.7 degrees and keeps 71.2 at worst. OTA1's DC gain is unchanged
and stays pending. The gain error, offset and CMRR are DC figures and the
input noise ends at 10 Hz, so no capacitor acts on them. We did not rerun the
offset testbench.

The CMRR row already misses at tt with the first repair, with 2 samples of
30 below 80 dB. The new capacitors draw mismatch of their own, which moves
the draws of every other device, so the 30 current samples are a new set.
In that set the network's ratio error has a sigma of 0.154 % against
0.135 %, and 4 samples fall below 80 dB. Both worst samples are set by the
ratio error of the resistors (-0.40 % in current sample 25).

The network gains 13.2 pF of MIM, about 6,640 um2 with the larger xcbal.
It is not drawn yet, so this lands in its floorplan. Nothing in the OTA
changed.

The model testbench stopped with the first xcbal, because its network fit
had no capacitor across R1, R3 or R4. The model and its fit now hold a
capacitor across every arm, and the model rows are met again (Failures,
"Model fit with capacitors across the arms").

Mismatch was not simulated for these rows. The wells' terms are near 40 dB
at 1 kHz, so a 1 % difference between the two wells' currents would leave a
residual near 80 dB, far under the vmid path.
