Failures
========

Each design failure met on the way, with its cause and its fix. Figures are
from the block's own testbench on the schematic unless stated.

OTA DC gain with its real load (attempt 1)
------------------------------------------

- Symptom: OTA1 has 55 to 61 dB of DC gain with its 100 kOhm load and OTA2
  84.0 dB at ff_hot, against the 86 dB of the op testbench rows (57.6 and
  83.6 dB there at ff_hot).
- Cause: OTA1's second stage drives R3 into OTA2's virtual ground, so its gain
  is gm6 times about 98 kOhm (3.9 at tt, at most 10 in weak inversion at
  3.5 uA). The first stage is held near the lvt pair's own gm/gds (below 480
  in every bias swept), because the degenerated mirror is much stiffer than
  the pair. OTA2's driver was kept at 4/4 um for the systematic offset, and an
  8/8 um driver gives 85.6 dB but -146 uV of offset at ss_hot.
- Fix: none yet. Both rows stay pending. A first-stage cascode does not fit
  between the pair's source (0.977 V at ff_hot) and the degenerated load node
  (about 0.75 V), so the next attempt is a higher R2 and R3 with the same unit
  count.

OTA DC gain with a longer pair and load (attempt 2)
---------------------------------------------------

- Symptom: with the load at L = 10 um and the pair at the matching optimum of
  L = 20 um, the DC gain rose by only 0.3 to 0.5 dB (OTA testbench during
  design).
- Cause: the second stage still sees 100 kOhm, and lengthening the first
  stage's devices does not lift its gain by the factor that length alone
  would suggest.
- Fix: none. The longer pair doubled the input capacitance to 4 pF, which
  moves OTA1's fb1 pole down, so the pair stays at L = 10 um and the load at
  L = 5 um, and the op testbench rows stay pending.

OTA DC gain with its real load (attempt 3)
------------------------------------------

- Symptom: with the load at 40/7 um, a 0.10 V degeneration drop, a 24/4 um
  driver and ten second-stage load units (5 uA), OTA1 reaches 64.6 to
  67.7 dB with R3 = 100 kOhm and 77.4 to 80.3 dB with a trial network of
  R3 = 0.5 MOhm, against 86 dB. OTA2 now reaches 90.1 dB or more at every
  corner (loop testbench, Tian loop gain over the feedback factor).
- Cause: four limits stack up.

  - The lvt pair's gm/gds at 0.39 uA a unit is 380 at a Vsd of 0.43 V,
    440 at 0.5 V and about 500 at 0.7 V, and it is the same for L = 10, 15
    and 20 um at equal W/L, because the kit's long-channel bin scales with
    W/L alone. Longer devices buy nothing, which also explains attempt 2.
  - The degenerated load adds about as much output conductance as the pair
    (gds4/(1 + gm4 R) of 60 to 80 nS against a gds2 near 55 nS), so the
    first stage gives 46 to 48 dB.
  - OTA1's second stage gains gm6 (R3 || ro6 || ro7), with ro6 || ro7 near
    2.3 MOhm, so 19 dB at R3 = 100 kOhm and 32 dB at 0.5 MOhm.
  - More second-stage current gives about 2.7 dB a doubling (76.9, 79.8
    and 81.6 dB at 4, 6 and 8 uA, ff_hot_low_supply, trial network),
    because ro6 falls as gm6 rises. With gm6 at its weak-inversion limit
    and ideal loads, the stage stack reaches 86.6 dB at R3 = 0.5 MOhm and
    72.7 dB at 100 kOhm.

- Fix: none within this topology and current. A first-stage cascode does not
  fit the headroom (attempt 1), and an R3 of about 2 MOhm, which the stack
  would need, puts R4's body capacitance into OTA2's loop. The row
  dc_gain_ota1 stays pending with its best figure. OTA2's row is met.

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
