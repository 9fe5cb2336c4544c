Budgets
=======

The channel is budgeted for about 20 uA and for input-referred errors well
inside the specification's limits. Block figures come from each block's own
testbench, run on the schematic while the block was designed (these decks are
not kept in the repository). Channel figures come from
``signoff run signoff/tamgauge.toml`` with both OTAs extracted and the other
blocks as schematics, at tt unless stated.

Current
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (uA)
     - Now at tt (uA)
     - Where it goes
   * - tamgauge_ota, each
     - 7.0
     - 8.5 (ota_loop testbench, extracted)
     - 0.5 bias diode, 3.1 tail, 5.2 second stage
   * - tamgauge_midrail
     - 3.0
     - 2.75
     - 0.5 diode, 2.0 tail, 0.2 divider, the rest the load in R1
   * - tamgauge_bias
     - 2.0
     - 1.50
     - two core branches of 0.5 uA and the 0.5 uA sourcing leg
   * - tamgauge_gain_network
     - 1.0
     - under 0.1
     - (vmid - v1)/(R1 + R2) and the signal current in R3 and R4
   * - channel, supply testbench
     - 20.0 (limit 40)
     - 21.4
     - settled average from vdd after the ramp

The OTAs run 1.5 uA over their budget each, all in the second stage, which
raises gm6 for OTA1's DC gain. The sinking legs of the bias block are counted
in the OTAs. The reference is
PTAT over res_high_po, 0.36 uA at ss_cold and 0.72 uA at ff_hot (bias
testbench), so every block's current follows it over corners.

Error budget
------------

Figures are input-referred. Noise is integrated from 0.1 to 10 Hz, offset is
one sigma from mismatch, and gain error is against 50.

.. list-table::
   :header-rows: 1

   * - Source
     - Noise budget (uVrms)
     - Measured
     - Offset budget (mV)
     - Measured
     - Gain error budget (%)
   * - OTA2 (weight 1.0)
     - 1.5
     - 0.98 (first cut, OTA testbench)
     - 0.7
     - 0.49 (first cut, OTA testbench, 10 seeds)
     - 0.25
   * - OTA1 (weight 0.98)
     - 1.5
     - 0.98 (first cut, OTA testbench)
     - 0.7
     - 0.49 (first cut, OTA testbench, 10 seeds)
     - 0.25
   * - gain network
     - 0.5
     - 0.49 (noise testbench, tt, schematic, added by hand)
     - 0.02
     - e sigma 0.117 % (cmrr testbench, tt, 30 samples, OTA extracted)
     - 0.1
   * - midrail (vmid error / 50)
     - 0.4
     - 0.07 (3.45 uVrms at vmid, midrail testbench)
     - 0.1
     - 0.015 (0.75 mV at vmid, midrail testbench, 10 seeds)
     - 0
   * - bias
     - 0.1
     - not measured apart
     - 0
     - 0
     - 0
   * - channel, sign-off testbenches
     - 2.2 (limit 5)
     - 1.38 (noise), 1.49 at ss_hot
     - 1.0 (limit 1.5)
     - 0.60 (offset, 30 samples), 0.61 at ss_cold
     - -0.12 (gain), -0.20 at ff_hot_low_supply

Within each OTA the noise splits as 0.66 uVrms from the pair, 0.72 uVrms from
the degenerated load, 0.06 uVrms from the degeneration resistors and 0.04
uVrms from the rest (OTA testbench, tt, first cut with gm R = 3.8; the load's
share rises with the present gm R of 2.4). The noise testbench prints the
transistors' share, the network's thermal noise (0.491 uVrms at tt) and the divider's (0.012 uVrms) apart. The last two are added by hand,
because res_xhigh_po makes no thermal noise in ngspice.

The network's noise allowance was raised from 0.2 to 0.5 uVrms when R2 and R3
went up for CMRR. Its term is about R2 + R3 of input-referred noise resistance
(1 MOhm and 0.5 MOhm), and it reaches 0.61 uVrms at ss_hot (noise testbench,
schematic). The sum stays at 2.2 uVrms.

The ratio error e follows from the body area of each arm. R1 and R2 each hold
49 units of 1 MOhm (0.69 by 317 um, 10,700 um2 per arm, 0.045 % sigma), and R3
and R4 each hold 49 units of 0.5 MOhm (0.69 by 158.5 um, 5,360 um2 per arm,
0.063 % sigma). That predicts 0.11 % for e, and the cmrr testbench reads
0.117 % over its 30 samples at tt. R4's area cannot grow at this resistance,
because its body capacitance (0.53 pF, 13 us of RC) sits inside OTA2's loop.

The gain error is carried by OTA1's DC gain, 80.3 dB at tt and 77.4 dB at
ff_hot_low_supply against the 86 dB budgeted, while OTA2 has 93.1 dB or more
(loop testbench, Tian loop gain over the feedback factor). The gain error is
-0.12 % at tt and -0.20 % at ff_hot_low_supply, inside its budget.
