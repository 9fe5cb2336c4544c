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
