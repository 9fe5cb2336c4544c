Failures
========

Each design failure met on the way, with its cause and its fix. Figures are
from the block's own testbench on the schematic unless stated.

OTA DC gain with its real load
------------------------------

- Symptom: dc_gain_ota1 misses its 86 dB at every corner. It now reads 84.9 dB
  at tt and 81.9 dB at ff_hot_low_supply with R3 = 1 MOhm (loop testbench,
  OTA extracted), and read 77.4 to 80.3 dB with R3 = 0.5 MOhm.
- Cause: the lvt pair's gm/gds and the degenerated load hold the first stage
  near 47 dB, and OTA1's second stage gains gm6 times R3 into OTA2's virtual
  ground.
- Fix: none within this topology and current, after three recorded attempts,
  each in a record of its own: a higher R2 and R3 with the first stage as it
  was (doc/records/dc_gain_ota1_attempt1.rst), a longer pair and load
  (doc/records/dc_gain_ota1_attempt2.rst), and the load, driver and
  second-stage current resized (doc/records/dc_gain_ota1_attempt3.rst). The
  row is marked out of reach with those records and stays pending with its
  best figure. OTA2's row is met.

Pair Vsd at low supply, hot and low common mode
-----------------------------------------------

- Symptom: at ff_hot_low_supply the gain error was -3.02 % with the bridge
  excited from 0.9 V and -1.54 % from 1.0 V, and the channel error 2.38 %
  (gain and channel testbenches, schematic).
- Cause: the mirror node sat at 0.69 V (a Vgs of 0.475 V over a 0.215 V
  degeneration drop) below a tail of about 0.90 V, so the pair kept 0.20 to
  0.25 V of Vsd and its gm/gds fell to about 80.
- Fix: a 40/7 um load (about 50 mV less Vgs) and 65 kOhm of degeneration
  (0.10 V). The pair keeps 0.36 to 0.38 V of Vsd there, and the gain error
  is -0.37 % at 0.9 V.

Wide second-stage driver
------------------------

- Symptom: a 40/4 um driver gave 0.6 dB more gain, but first sat 24 to 38 mV
  below mirror and the systematic offset reached +153 uV at ff_hot.
- Cause: the gap between first and mirror divided by the first-stage gain,
  about 4.5 uV per mV.
- Fix: a 24/4 um driver, which holds the gap within -3 to +11 mV and the
  offset within -42 to +25 uV.

OTA systematic offset over corners
----------------------------------

- Symptom: a weak-inversion second-stage driver gave -200 uV of systematic
  offset when hot.
- Cause: the pair's output conductance turns any gap between the first-stage
  output and the diode side of the mirror into offset, about 4 uV per mV.
- Fix: a 4/4 um driver whose Vgs at 3.5 uA tracks the degenerated mirror,
  which keeps the gap within 30 mV and the offset under 0.1 mV at every corner.

OTA instances coupled through a node named null
-----------------------------------------------

- Symptom: in the channel at tt OTA1 and OTA2 showed -2.37 and +2.3 mV of
  offset, while each OTA alone was correct.
- Cause: ngspice joins a node called null across subcircuit instances, which
  tied the two compensation networks together.
- Fix: the node is named comp, with a comment beside it.

OTA phase margin at ff_hot
--------------------------

- Symptom: 52 degrees at ff_hot with a 10 kOhm nulling resistor.
- Cause: the zero of the Miller network sat in the right half plane.
- Fix: 46 kOhm of res_high_po, about 2/gm6, which puts the zero in the left
  half plane.

Mid-rail buffer offset
----------------------

- Symptom: the first cut (pair L = 2 um, load L = 4 um, mirror 11:12 to cancel
  the load current) gave +5.2 mV from the tap with load and +4.8 mV without.
- Cause: the unequal drain voltages of the 5-transistor OTA already pushed
  vmid up, so the mirror ratio added to the error.
- Fix: a 1:1 mirror with pair L = 6 um and load L = 8 um. The worst case left
  is -5.01 mV at ss_hot with 0.35 uA of bias and 100 nA of load, where the
  real load is about 60 nA (-3.6 mV).

Bias mirror mismatch
--------------------

- Symptom: leg mismatch of 1.8 to 2 % sigma and 532 nA at tt with nfet 8/4
  and pfet 4/8 um.
- Cause: devices too small for the mirror accuracy.
- Fix: nfet 12/8 and pfet 4/16 um, about 1 % leg sigma, with the resistor
  length trimmed for 499 nA.

False operating point of the gain network
-----------------------------------------

- Symptom: on mismatch sample 3 at tt the offset and cmrr testbenches read a
  dead channel, with fb1 at -334 V and vmid at 2.85 V (signoff run).
- Cause: res_xhigh_po's voltage-dependent body lets the DC solver converge on
  a false solution.
- Fix: the DC testbenches seed the network's ports near their levels with
  .nodeset (benches/nodeset.spice). The transient testbenches start from
  zero supply and need none.

DC testbenches at zero supply
-----------------------------

- Symptom: the first known-answer run of the offset testbench read 0 mV on a
  stand-in with a known offset.
- Cause: the supply and the bridge excitation were PWL ramps only, so DC and
  AC analyses took their value at time zero, which is 0 V.
- Fix: both sources carry a DC value beside the ramp.

CMRR testbench on mismatch samples
----------------------------------

- Symptom: 2 of 30 samples stopped with "argument out of range for db" once
  R1 and R2 had risen (cmrr testbench, tt, schematic).
- Cause: with the systematic common-mode gain small, the ratio error e turned
  it negative on some samples.
- Fix: the testbench takes the magnitude before db().

R1 at 98 MOhm
-------------

- Symptom: with a 2 MOhm unit for R1 and R2, CMRR still read 79.5 dB on one
  sample of 30 (cmrr testbench, tt, schematic).
- Cause: that sample has e near zero and 0.0053 of common-mode gain from OTA
  mismatch, so halving the buffer's share removed only 0.00045.
- Fix: back to a 1 MOhm unit (R1 = 49 MOhm), because 98 MOhm doubles the
  area of R1 and R2 and raises the network's noise to about 0.64 uVrms.

Shunt resistance for the DC solver
----------------------------------

- Symptom: the loop testbench at ff_hot stopped with "argument out of range
  for divide", and a first fix of rshunt = 1e12 moved the channel error at tt
  from 0.21 % to 0.55 %.
- Cause: the 49-unit strings of res_xhigh_po gave a near-singular matrix, and
  the two AC runs of Tian's method settled on different operating points.
  A 1e12 Ohm shunt on each of the 48 inner nodes of R1 leaked about 0.4 % of
  its 8 nA, which shows as a ratio error.
- Fix: rshunt = 1e15 in the configuration's spice options, which settles
  every corner and leaks a few ppm.

DC solutions of the extracted channel
-------------------------------------

- Symptom: with the OTA extracted, 2 of 30 offset samples at tt read a gain
  of -1745 and +1796, and with source stepping the same sample read 47.95 or
  49.90 depending on the number of steps (offset testbench, tt).
- Cause: the DC solver reached more than one solution, a few mV apart at out,
  and gmin stepping reached a false one with fb2 at -847 V. A transient from
  the supply ramp gave 49.90 and agreed with the op at zero input.
- Fix: the offset, gain and cmrr testbenches take their figures from settled
  windows of a transient from the supply ramp. The op, loop, ac and noise
  testbenches keep their operating points, which agree with the channel
  testbench's settled levels at every corner.

Drawn dummies in the margin table
---------------------------------

- Symptom: once the OTA was extracted, op_margin_ota1 read -50.7 mV at
  ff_hot_low_supply (op testbench).
- Cause: the six drawn dummies sit with no voltage across them, so
  Vds - Vdsat is negative.
- Fix: scripts/op_margins.tcl leaves out devices with no voltage across them
  and no current through them, and says how many.

Latch-up rules in the OTA layout
--------------------------------

- Symptom: 14 errors each of LU.2 and LU.3 in the first drawing.
- Cause: the centres of the 25 um pair units and the mirror units lay more
  than 15 um from a tap.
- Fix: a tap strip between every two units, tied to the row's ring.

Metal rules beside the Miller capacitor
---------------------------------------

- Symptom: metal3 spacing and area errors, capm.11 on comp's metal3 and met4.5b
  wide-spacing errors in Magic's DRC.
- Cause: vias and straps drawn too close to the MIM plates.
- Fix: larger vias, comp's via 2 um from the capacitor, and metal4 straps as
  wide as the plate columns.

Second pole of the model's OTA
------------------------------

- Symptom: with the Miller capacitor four times too large (planted fault
  miller_array), the model testbench stopped at every corner because the
  OTA fit found 1.6 to 4.9 degrees of phase lead, not lag, beyond the first
  pole at OTA2's loop crossover and again where the gain falls to one.
- Cause: the nulling resistor's zero moves down with Cc and sits below the
  second pole, so a two-pole gain cannot match the phase at one frequency
  near the crossover. The first fit took the second pole from the excess
  phase at the loop's crossover, and a second fit from the excess phase at
  unity gain. Both gave 0.04 to 0.44 % of bandwidth error on the design but
  no model on the faulted OTA.
- Fix: the second pole is the frequency where the phase beyond the first
  pole reaches 45 degrees, which every two-stage OTA has, and the
  gain-bandwidth still matches the magnitude at the loop's crossover. The
  bandwidth error is 0.37 to 0.91 % on the design and 0.24 to 0.33 % on the
  faulted OTA (model testbench, five corners, OTA extracted). For OTA1 the
  figure lands at 5.2 to 6.9 MHz, because the zero cancels the true second pole,
  so it is an effective value.

Kit resistor noise reported missing
-----------------------------------

- Symptom: the design review read 0 V/rtHz from a 16.25 kOhm
  res_high_po_1p41 segment in .noise and concluded that the OTAs'
  degeneration strings, Rz and the bias resistor were missing from the
  channel's input noise, so that the white floor read 4 to 12 % low.
- Cause: in this kit with ngspice 45, res_high_po_1p41 and its siblings wrap
  the kit's scalable res_high_po, whose head and body are plain resistors. A
  single 16.28 kOhm segment gives 16.43 nV/rtHz at tt, as a plain resistor of
  the same value does, and ngspice's device list in the noise testbench holds
  the head and body of every OTA segment and of the bias resistor. The only
  segments that read 0 V/rtHz are the extracted OTA's dummies, which are tied
  to vss at both ends. Only the body of res_xhigh_po is a behavioural resistor
  and silent.
- Fix: the noise testbench adds noise to the res_xhigh_po bodies alone, in the
  circuit, and its post script fails the run if a res_high_po body is missing
  from ngspice's list or a res_xhigh_po lies outside the arms that get the
  added noise. The figure did not move (1.3821 uVrms at tt before and after,
  noise testbench, OTA extracted).

Probe values lost between analyses
----------------------------------

- Symptom: the first draft of the in-circuit noise printed empty figures and
  "no such variable" errors after its .noise runs, and its loop that set the
  added resistors failed.
- Cause: a vector made with let belongs to the plot that is current, so the
  probe values from the operating points were gone once .noise made its own
  plots. A variable's name cannot be taken from another variable with $&
  inside a foreach either.
- Fix: the probe values are kept as control variables (set r1 = "$&r1") and
  each added resistor is set on its own line.

Well strings outside the noise testbench's arms
-----------------------------------------------

- Symptom: once the OTA's n-well took vdd through its RC filter, the noise
  testbench stopped at tt with "xchannel.xota1.x0.x0 is a res_xhigh_po outside
  the arms that the testbench gives noise" and printed no figure.
- Cause: the filter's string is res_xhigh_po_0p35, whose body is silent, and
  the testbench added body noise to the network and the divider alone. The
  extracted OTA renumbers the string's devices, so they cannot be reached by
  name.
- Fix: the testbench reads each well string in the circuit, from the drop that
  1 nA drawn out of the labelled well net adds (7.26 MOhm for each OTA at tt),
  and places a plain noisy resistor of that value with its cancelling VCCS
  from vdd to each well. The wells add 0.05 nVrms from 0.1 to 10 Hz and
  2.8 nV/rtHz each at 1 kHz at the input (noise testbench, tt, OTA extracted),
  because their noise reaches the pair as common mode.

Known-answer cases of the common-mode split
-------------------------------------------

- Symptom: the stand-in case for OTA1's share of the common-mode gain read
  61.2 dB against the 79.8 dB expected, with OTA2's share at 0.044, and the
  ratio-error case put OTA2's share at -1.02e-5, just outside its window of
  plus or minus 1e-5.
- Cause: the first case cut the stand-in OTA's gain by cutting its
  transconductance, which cut its GBW tenfold as well, so OTA2's loop (600 Hz
  at a noise gain of 50) had not settled in the testbench's 1 ms windows. In
  the second, OTA2's error is -out/A2, so its share is -(1 + g) 0.0204/1e5,
  about -1.0e-5, and the window was drawn around zero.
- Fix: the stand-in's DC gain is set by its pole resistance, so the first case
  cuts the gain to 1e4 at the same GBW, and the second case expects -1.1e-5 to
  -0.9e-5.

Planted fault patches out of date
---------------------------------

- Symptom: the Miller-array fault no longer applied to the OTA's layout script
  once the well filter's settings were added beside the capacitor's, and the
  noise record's fault had not applied since the record script began to write
  its files through one procedure.
- Cause: both patches carried context lines that had changed.
- Fix: both were typed out again against the present files and checked with
  ``patch --dry-run``. In a copy with the Miller-array fault the layout builds
  and the channel's bandwidth falls to 1.63 kHz (ac testbench, tt, OTA
  extracted), so the row still catches it.

Supply rejection at 100 kHz
---------------------------

- Symptom: psrr_100khz read 5.5 to 8.5 dB at the five corners, against
  20 dB (psrr testbench, OTA extracted, design with the pair's n-well on vdd).
- Cause: each pair's n-well carried the whole ripple into fb1 and fb2
  through the pair's gate-to-body capacitance, about 1.3 pF a side, and at
  100 kHz neither loop has the gain to correct it.
- Fix: the n-well takes vdd through an RC filter (7.3 MOhm of
  res_xhigh_po_0p35 and 3.6 pF of MIM, a pole near 6 kHz), R3 was made equal
  to R2 so that the two wells' currents cancel at out, and xcbal balances
  R2 Cf across R1. psrr_100khz then read 20.0 to 21.2 dB, but psrr_1khz fell
  to 51.7 dB at ss_cold and 52.0 dB at ss_hot, and psrr_100hz to 74.1 dB at
  ss_cold (the next two entries).

Supply rejection at 1 kHz, balance capacitor alone (attempt 1)
--------------------------------------------------------------

- Symptom: psrr_1khz 51.7 dB at ss_cold and 52.0 dB at ss_hot, against
  54 dB, with the vmid path 1.1 to 1.3 dB below 100 BW/f at every corner
  (psrr, psrr_split and ac testbenches, OTA extracted).
- Tried: xcbal from 14.6 to 15.5 um a side, which adds 1.8 us of lead to
  R1 C1 at tt, so that the vmid path reaches 100 BW/f. It comes within 0.15
  to 0.25 dB of it (55.3 dB at 1 kHz at ss_cold, where the floor is
  55.5 dB), but the row still fails:

CMRR below 80 dB
----------------

- Symptom: the cmrr row misses its stretch limit at every corner. The worst
  of 30 samples is 78.98 dB at tt, 77.71 dB at ss_cold, 78.66 dB at ss_hot,
  78.08 dB at ff_hot and 76.62 dB at ff_hot_low_supply (cmrr testbench,
  30 samples, OTA extracted, other blocks schematic). The samples below
  80 dB are these:

  .. list-table::
     :header-rows: 1

     * - Corner
       - psrr_100hz (dB)
       - psrr_1khz (dB)
       - psrr_100khz (dB)
       - vmid path at 1 kHz (dB)
     * - tt
       - 77.24
       - 55.21
       - 21.08
       - 57.38
     * - ss_cold
       - 75.13
       - 52.34
       - 21.18
       - 55.30
     * - ss_hot
       - 75.25
       - 52.68
       - 20.01
       - 55.40
     * - ff_hot
       - 79.58
       - 58.23
       - 21.03
       - 59.70
     * - ff_hot_low_supply
       - 78.97
       - 57.60
       - 20.37
       - 59.09

- Cause: Cf lies across R2 and nothing across R3, so Z2 lags Z3 by
  atan(2 pi f R2 Cf), 6.0 degrees at 1 kHz at ss_cold. The two wells' terms,
  40.2 dB each there, stand 173.8 degrees apart instead of 180 and leave a
  residual near 59.5 dB that adds to the vmid term.
- Fix: none on its own. It is kept as part of attempt 2.

Supply rejection at 1 kHz, symmetric output arm (attempt 2)
-----------------------------------------------------------

- Tried: a copy of Cf across R3 (C3, 80.5 um square) and a capacitor of 1/49
  of its area across R4 (C4, 11.5 um square), with xcbal at 15.5 um from
  attempt 1. Z3 then equals Z2 at every frequency, and R4 C4 = R3 C3 keeps
  OTA2's gain from v1 at R4/R3.
- Result: every PSRR row is met at every corner. The wells' terms stand
  179.8 to 179.9 degrees apart at 1 kHz, and the vmid path sits 0.02 to
  0.19 dB above 100 BW/f (psrr, psrr_split and ac testbenches, OTA
  extracted):

  .. list-table::
     :header-rows: 1

     * - Corner
       - psrr_100hz (dB)
       - psrr_1khz (dB)
       - psrr_100khz (dB)
       - vmid path at 1 kHz (dB)
     * - tt
       - 77.13
       - 57.11
       - 24.56
       - 57.25
     * - ss_cold
       - 74.95
       - 54.92
       - 24.56
       - 55.10
     * - ss_hot
       - 75.07
       - 55.04
       - 24.37
       - 55.19
     * - ff_hot
       - 79.54
       - 59.52
       - 24.59
       - 59.65
     * - ff_hot_low_supply
       - 78.93
       - 58.91
       - 24.06
       - 59.04

- Cost: 13.2 pF more MIM in the network, a bandwidth 4.0 to 5.4 % lower
  (5.67 kHz at ss_cold), and OTA1's phase margin 1.2 to 1.7 degrees lower
  (71.2 degrees at ff_hot_low_supply, loop and ac testbenches). The margin
  left on psrr_1khz is 0.92 dB at ss_cold. The analysis is in the
  engineering note "Supply rejection".

Model fit with capacitors across the arms
-----------------------------------------

- Symptom: the model testbench stops at tt with "network: c1 =
  -1.594e-12 is not positive" once xcbal is in the network (-1.929e-12 with
  C3 and C4 as well), so the four model rows are not measured (model
  testbench, tt, OTA extracted).
- Cause: the fit reads each arm's body capacitance from the admittance
  across the arm and knows a lumped capacitor across R2 (Cf) only. The
  capacitor across R1 comes out as a negative body, and C3 and C4 across R3
  and R4 read the same way. Behind it, the model's copy of the noise
  testbench still probed the OTAs' wells, which the model does not have, and
  stopped with "noise: a probe reads 1E+15 Ohm".
- Fix: the network testbench drives the network's vss pin as a port of its
  own. The current into vss gives half of each body at its two ends, with the
  wire loads on fb1 and fb2 counted in R2's and R3's bodies, and each
  capacitor across an arm is its body's share of the admittance across less
  the value measured. The model holds a capacitor across R1, R3 and R4 beside
  Cf, and its copy of the noise testbench drops the well probes (the wells
  add below 0.1 nVrms). The four model rows are met again at the three
  corners we ran (model testbench, OTA extracted, other blocks schematic).
  ss_hot and ff_hot_low_supply wait for the next full run.

  .. list-table::
     :header-rows: 1

     * - Row
       - tt
       - ss_cold
       - ff_hot
     * - model_bandwidth (%)
       - 1.089
       - 0.3655
       - 2.264
     * - model_own_bandwidth (kHz)
       - 7.299
       - 5.695
       - 9.607
     * - model_noise (%)
       - 0.2495
       - 0.2643
       - 0.2972
     * - model_gain (%)
       - 0.02743
       - 0.03164
       - 0.02643

       - Sample
       - CMRR (dB)
       - e (%)
     * - tt
       - 21, 17
       - 78.98, 79.94
       - -0.131, -0.046
     * - ss_cold
       - 21, 17
       - 77.71, 79.05
       - -0.131, -0.046
     * - ss_hot
       - 21
       - 78.66
       - -0.131
     * - ff_hot
       - 21, 25, 5, 17
       - 78.08, 79.61, 79.66, 79.87
       - -0.132, -0.198, -0.181, -0.046
     * - ff_hot_low_supply
       - 18, 21, 20, 13, 10, 5, 27, 25, 9, 17
       - 76.62, 77.11, 77.16, 77.17, 78.43, 78.47, 78.81, 79.23, 79.30,
         79.96
       - +0.014, -0.131, -0.098, +0.077, -0.016, -0.179, -0.008, -0.197,
         -0.035, -0.046

- Cause: 80 dB allows 5.0e-3 of common-mode gain. The vmid term takes
  0.9e-3 in every sample, and the ratio term has a sigma of 1.35e-3 (e
  0.135 %). The OTA terms take the rest and dominate the worst samples:
  OTA2's at tt, ss_cold, ss_hot
  and ff_hot (sample 21, 1.8 to 4.6e-3) and OTA1's at ff_hot_low_supply
  (sample 18, 6.1e-3). Without mismatch OTA1's term there is 3.2e-3. Its
  first stage's effective gain, the gap between first and mirror over the
  input error, falls from 244 at 0.6 V of common mode to 138 at 0.4 V,
  where the pair keeps 0.30 V of Vsd. At ss_cold the tail runs short of Vsd
  at 0.6 V instead, and OTA2's term is 1.6e-3 (cmrr testbench with the OTAs'
  internal nodes measured, no mismatch, OTA extracted).
- Fix: none. Two attempts on the OTA follow. The row is a stretch row and
  gates nothing, so signoff prints its miss as a note and keeps it off the
  pending list, which holds only failing items.
- Later: C3 and C4 in the network draw mismatch of their own, so the last
  signoff run has a new set of 30 samples. There e has a sigma of 0.154 %,
  sample 25 (e = -0.40 %) is the worst at tt, ss_hot and ff_hot (77.35,
  77.33 and 76.73 dB), and the worst overall is sample 20 at
  ff_hot_low_supply, 75.25 dB with e = -0.27 % and OTA1's term at 3.1e-3.
  4, 4, 4, 7 and 11 samples fall below 80 dB at tt, ss_cold, ss_hot, ff_hot
  and ff_hot_low_supply (datasheet, section CMRR).

CMRR with a pfet cascode on the pair (attempt 1)
-------------------------------------------------

- Symptom: with a pfet_01v8_lvt cascode between each side of the pair and
  the load, its gate held by an ideal source, OTA1's term at
  ff_hot_low_supply rose from 3.19e-3 to 7.3 to 12.0e-3 with a 100/4 um
  cascode for gate levels from 0.10 to 0.20 V. A 100/1 um cascode at 0.08
  to 0.16 V gave 3.65 to 3.78e-3, and CMRR 81.7 dB at best against 82.1 dB
  without it (cmrr testbench, schematic, no mismatch, which agrees with the
  extracted OTA within 0.01 dB).
- Cause: at 0.4 V of common mode the tail sits at 0.86 V and the mirror
  node at 0.56 V, so the pair and the cascode share 0.30 V. The 100/4 um
  cascode left the pair 0.14 to 0.20 V, at its knee, and the 100/1 um one
  kept only 30 to 55 mV itself and shielded nothing.
- Fix: none. The cascode was not drawn.

CMRR with an lvt mirror load (attempt 2)
----------------------------------------

- Symptom: with the load (xm3, xm4) and the driver (xm6) as nfet_01v8_lvt,
  and the driver cut to 21/4 um so that first stays near mirror, the mirror
  node fell by 110 mV and the pair kept 0.41 V at 0.4 V of common mode at
  ff_hot_low_supply. Without mismatch CMRR rose from 82.1 to 84.8 dB there
  and from 84.2 to 85.5 dB at ff_hot, but fell from 87.9 to 86.4 dB at tt,
  87.8 to 85.8 dB at ss_cold and 87.0 to 86.4 dB at ss_hot (cmrr testbench,
  no mismatch, the design extracted and the attempt schematic). Over 30 samples at ff_hot_low_supply OTA1's term fell from a
  mean of 3.19e-3 and a sigma of 2.16e-3 to 1.47e-3 and 0.80e-3, and the
  worst sample rose from 73.7 to 77.4 dB. At ss_cold OTA2's mean rose from
  1.40e-3 to 2.12e-3 and the worst sample stayed at 77.0 to 77.2 dB (cmrr
  testbench, 30 samples, schematic).
- Cause: the lvt load gives the pair room at the fast corners, but its
  larger output conductance lowers the first stage's gain, which raises the
  tail's share at ss_cold. The schematic draws different mismatch from the
  extracted OTA, so both sides of each comparison are schematic runs.
- Fix: none. Neither corner reached 80 dB and ss_cold lost, so the load was
  not drawn and its noise and offset were not run.

Drawing the bias, mid-rail and network blocks
---------------------------------------------

The failures below were met while the three blocks were drawn. Each block's
DRC, LVS and row are from ``signoff run`` of its own configuration.

- Symptom: Magic's poly.9 rule flagged 13 places in the bias block's string
  of res_high_po segments. Cause: the resistor ends stood 0.33 um from the
  guard ring's diffusion, where 0.48 um is needed. Fix: the ring stands 2 um
  past each end of the segments.
- Symptom: Magic's capm.8 and via2.4 rules flagged 10 places at the sense
  capacitor. Cause: the via to the bottom plate sat under the MIM. Fix: the
  via lands on the bare strip of bottom plate beside the top plate, over the
  string's vss track.
- Symptom: the first floorplans were 70 % empty (the bias block at
  13,641 um2, the mid-rail reference at 49,391 um2). Cause: the bias string
  (four 78.66 um segments) and the divider's 356.6 um units stood upright
  beside rows of short transistors. Fix: both lie on their side under the
  transistor rows, which gives 7,777 and 20,611 um2 with DRC and LVS still
  clean.
- Symptom: Magic's licon.2 rule flagged 3 places where the gain network's two
  resistor rings met. Cause: two guard rings that share a side leave their
  contacts too close at the junction. Fix: the output array's ring stands
  0.6 um apart and is joined to the other by a strap of local interconnect.
- Symptom: the network's first image showed about 70 um of fb1 on metal4
  running down to xcbal. Cause: xcbal sat at the bottom of its row. Fix: it
  is top-aligned with Cf, so the fb1 bar is short.
- Symptom: once the bias and mid-rail cells were drawn, the startup, supply
  and op testbenches could no longer read the core and the start-up by
  device name, the margin table would have counted xsense_up in triode
  (Vds 1.7 uV, Vdsat 189 mV at ss_cold), and the noise, loop and psrr_split
  testbenches placed sub-blocks of the mid-rail reference that an extracted
  cell does not have. Cause: extraction renumbers devices and flattens the
  cell. Fix: the reference current is read as v(degen) over a copy of the
  degeneration string that the testbench places itself, the start-up as off
  when its gate (sense) sits within 0.1 V of vdd, devices that carry under
  1 % of the reference current are left out of the margin table by their
  current and counted, the divider is read through a second mid-rail cell
  with its buffer unbiased, and the buffer's loop opens at the cell's
  vmid_sense port. The mid-rail cell's divider and buffer share its supply
  pin, so psrr_split now ripples them together as the vmid path.

Divider read through the mid-rail cell
--------------------------------------

- Symptom: in the first CI run on the four extracted blocks the noise
  testbench failed at ff_hot and ff_hot_low_supply, because the divider's
  in-circuit term (0.01334 uVrms) stood 7.6 % above the estimate by hand
  (0.01240 uVrms), outside the 5 % that the post script allows.
- Cause: the second mid-rail cell that reads the divider held its vmid pins
  at 0 V, so its unbiased lvt output devices leaked from the probe's supply
  at 125 C, about 7 % of the divider's current. The halves read 7.06 MOhm
  in all instead of 7.63 MOhm, and the added noise resistors were low by as
  much.
- Fix: the probe cell's vmid pins sit at its supply, so the output devices
  have no voltage across them. The divider reads 7.63 MOhm at ff_hot and the
  two terms agree within 0.4 % (noise testbench, ff_hot, four blocks
  extracted).

Crossings on a drawn network
----------------------------

- Symptom: once the network was listed with its layout, the crossings
  record's scaled and fb1_extra runs would have simulated the extracted
  network, so the scaled copies of its schematic changed nothing.
- Cause: ``-D netlists=`` points the schematics at the copies, and a drawn
  block's extracted netlist takes their place in a run.
- Fix: those runs and the plain runs they are compared with pass
  ``--schematic``. ``make crossings`` has not been run again since, so
  doc/crossings.rst still holds the record made with the OTA extracted and
  the other blocks as schematics.

Power-down current read through the solver
------------------------------------------

- Symptom: the pd_current testbench read -0.26 nA at tt after 1 ms of pd,
  the same at abstol 1e-13 and 1e-14. On the bias block alone the
  trapezoidal run read 0.9 nA where the operating point gave 37 pA.
- Cause: two effects. Trapezoidal integration rings through the large gate
  capacitances behind the supply's 1 Ohm. Then out, vmid, fb1 and v1 float
  in pd and drift through the network for some ms, and their displacement
  current into the drains on vdd outweighs the leakage at 1 ms.
- Fix: the testbench uses Gear, gmin 1e-15, abstol tightened from 1e-13
  until two runs agree within 2 %, and averages after 4.3 ms of pd, where
  tt reads 0.045 nA. A negative average still fails the run.

Well hold against the well filter
---------------------------------

- Symptom: with wake holding both pairs' n-wells on vdd for 30 to 47 us
  after pd falls, the wake-up read 307.5 us at ss_cold in case (a), against
  the limit of 300 us, and 245 us at tt (wake_up testbench, four blocks
  extracted).
- Cause: the hold kept the wells within 12 mV through the edge, but OTA2's
  well took a second kick of about 1 mV once its loop came out of slewing,
  well after the hold let go, and relaxed through the 7.3 MOhm filter with
  about 60 us. out - vmid follows OTA2's well with a gain near 3. Only a
  hold of 150 us or more helped (210.7 us at ss_cold).
- Fix: the hold, its wake delay in the bias block and the wake port were
  taken out, and the filter was cut to 7 segments (1.76 MOhm, 6.3 us with
  the same 3.6 pF). The wake-up reads 243.8 us at ss_cold, and psrr_100khz
  loses about 0.5 dB (24.06 dB at ff_hot_low_supply, psrr testbench).

Wide output unit and the wake-up
--------------------------------

- Symptom: with R3 and R4 on R1's 0.69 um unit, which brought e's sigma to
  0.102 %, the wake-up read 306.0 us at ss_cold and the acquisition time
  184.3 us, against 243.8 and 133.8 us on the narrow unit.
- Cause: R4's body RC rises from about 12 to 48 us inside OTA2's loop and
  adds a slow tail to every large step.
- Fix: R3 and R4 stay on the narrow unit. The attempt is recorded in
  doc/records/e_sigma_attempt1.rst.

Divider probe below the switch's threshold
------------------------------------------

- Symptom: with the divider switch in place the noise testbench failed at
  ss_cold, where the divider's in-circuit term (0.0085 uVrms) stood at half
  of the estimate by hand (0.0155 uVrms).
- Cause: the second mid-rail cell that reads the divider ran from 1 V. Its
  divider switch, a regular pfet with its gate at vss, then had 1 V of gate
  drive, nearly off at -40 C, and the probe read its channel as part of the
  upper half.
- Fix: the probe cell runs from vdd in the noise testbench, the noise plot
  and the model's mid-rail testbench, and its upper half is read from its
  supply's level. The two terms agree within 0.8 % at ss_cold (0.01140
  against 0.01149 uVrms, noise testbench, four blocks extracted).
