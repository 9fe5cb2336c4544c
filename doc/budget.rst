Budgets
=======

The channel is budgeted for about 20 uA and for input-referred errors well
inside the specification's limits. Channel figures come from
``signoff run signoff/tamgauge.toml`` with both OTAs extracted and the other
blocks as schematics, at tt unless stated. Figures marked as a block's own
testbench were run on the schematic while the block was designed, and those
decks are not kept in the repository.

Current
-------

Every figure in this table comes from the currents testbench
(``signoff sim signoff/tamgauge.toml currents --corner tt``), which wires the
channel from its blocks with a 0 V source in each block's supply and fails
when the blocks do not add up to the total within 1 %. The OTA's split
follows from its sunk bias current and OTA1's driver current in the op
testbench at tt.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (uA)
     - Now at tt (uA)
     - Where it goes
   * - tamgauge_ota, OTA1
     - 7.0
     - 8.87
     - 0.50 bias diode, 3.11 tail, 5.26 second stage
   * - tamgauge_ota, OTA2
     - 7.0
     - 8.84
     - 0.53 bias diode, the rest tail and second stage
   * - tamgauge_midrail
     - 3.0
     - 2.18
     - 1.98 diode and tail, 0.20 divider (1.8 V over its 9.0 MOhm)
   * - tamgauge_bias
     - 2.0
     - 1.49
     - two core branches of 0.5 uA and the 0.5 uA sourcing leg
   * - tamgauge_gain_network
     - 1.0
     - 0.008
     - (vmid - v1)/(R1 + R2), drawn through the buffer and counted there
   * - channel
     - 20.0 (limit 40)
     - 21.38
     - the sum of the blocks, equal to the supply testbench's 21.4

The OTAs run about 1.9 uA over their budget each, nearly all in the second
stage, which raises gm6 for OTA1's DC gain. The sinking legs of the bias
block are counted in the OTAs. The reference is PTAT over res_high_po, so
every block's current follows it over corners. The total is 15.26 uA at
ss_cold (0.36 uA into OTA1's bias pin) and 31.12 uA at ff_hot (0.73 uA),
from the same testbench at those corners.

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
     - 0.75
     - 0.57 (noise testbench, tt, in the circuit)
     - 0.02
     - e sigma 0.154 % (cmrr testbench, 30 samples, OTA extracted)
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
     - 2.3 (limit 5)
     - 1.41 (noise), 1.53 at ss_hot
     - 1.0 (limit 1.5)
     - 0.72 (offset, 30 samples), 0.73 at ss_cold
     - -0.11 (gain), -0.19 at ff_hot_low_supply

Within each OTA the noise splits as 0.66 uVrms from the pair, 0.72 uVrms from
the degenerated load, 0.06 uVrms from the degeneration resistors and 0.04
uVrms from the rest (OTA testbench, tt, first cut with gm R = 3.8; the load's
share rises with the present gm R of 2.4).

The network's noise allowance was raised from 0.2 to 0.5 uVrms when R2 and R3
went up for CMRR, and to 0.75 uVrms when R3 went up to equal R2 (1 MOhm) for
the supply rejection. Its term is about R2 + R3 of input-referred noise
resistance, and it reaches 0.70 uVrms at ss_hot (noise testbench, OTA
extracted). The sum rises to 2.3 uVrms, well inside the limit of 5 uVrms.

The ratio error e follows from the body area of each arm. R1 and R2 each hold
49 units of 1 MOhm (0.69 by 317 um, 10,700 um2 per arm, 0.045 % sigma), and R3
and R4 each hold 49 units of 1 MOhm on the narrow unit (0.35 by 135.6 um,
2,330 um2 per arm, 0.096 % sigma). That predicts 0.15 % for e, and the cmrr
testbench reads 0.154 % over its 30 samples at every corner. R3 went from
0.5 to 1 MOhm to equal R2 for the supply rejection, and the narrow unit keeps
R4's body capacitance near what it was, because that capacitance sits inside
OTA2's loop. e and the OTAs' common-mode error terms share the worst CMRR
samples (datasheet, section CMRR).

The gain error is carried by OTA1's DC gain, 84.9 dB at tt and 81.9 dB at
ff_hot_low_supply against the 86 dB budgeted, while OTA2 has 93.5 dB or more
(loop testbench, Tian loop gain over the feedback factor). The gain error is
-0.11 % at tt and -0.19 % at ff_hot_low_supply, inside its budget.

Noise of the kit resistors
--------------------------

Every res_high_po in the channel makes its thermal noise in ngspice: the
OTAs' degeneration strings and Rz (res_high_po_1p41, which wraps the
kit's scalable res_high_po) and the bias resistor. The body of res_xhigh_po
is a behavioural resistor and is silent, so the noise testbench adds the
network's and the divider's body noise in the circuit, across each arm, as a
plain resistor of the probed value with a VCCS of minus its conductance. Its
post script splits ngspice's own device list into groups and fails the run if
a res_high_po body is missing from that list, if a res_xhigh_po lies outside
the arms that get the added noise, or if the in-circuit network or divider
term is more than 5 % off the ideal-OTA estimate from the same probes.

The table gives the noise testbench at each corner (transistors, OTA
extracted, other blocks schematic, ``signoff sim signoff/tamgauge.toml noise
--corner C``). Before is the testbench that added the network and the divider
by hand, on the network with R3 = 0.5 MOhm, from the last full sign-off run
before these changes. It printed no white floor. After is the present
testbench on the present circuit, where R3 equals R2 at 1 MOhm for the supply
rejection, so the network's term rose from 0.491 to 0.567 uVrms at tt and its
white term from 155.7 to 179.7 nV/rtHz. The white floor is the
input-referred density at 1 kHz, where the transistors' 1/f noise still adds
29 to 33 nV/rtHz (white_flicker_nv).

.. list-table:: Input noise with every resistor's noise
   :header-rows: 1

   * - Corner
     - Before, 0.1 to 10 Hz (uVrms)
     - After, 0.1 to 10 Hz (uVrms)
     - Transistors alone (uVrms)
     - OTA resistors (uVrms)
     - Network (uVrms)
     - Divider (uVrms)
     - White floor (nV/rtHz)
     - White floor, transistors alone (nV/rtHz)
     - OTA resistors at 1 kHz (nV/rtHz)
     - Network at 1 kHz (nV/rtHz)
   * - tt
     - 1.382
     - 1.411
     - 1.288
     - 0.095
     - 0.567
     - 0.012
     - 190.6
     - 55.4
     - 30.5
     - 179.7
   * - ss_cold
     - 1.313
     - 1.340
     - 1.224
     - 0.090
     - 0.536
     - 0.011
     - 179.3
     - 50.5
     - 28.9
     - 169.6
   * - ss_hot
     - 1.493
     - 1.534
     - 1.360
     - 0.112
     - 0.700
     - 0.015
     - 234.3
     - 66.6
     - 36.0
     - 221.7
   * - ff_hot
     - 1.453
     - 1.484
     - 1.353
     - 0.100
     - 0.602
     - 0.013
     - 203.3
     - 61.6
     - 32.1
     - 191.1
   * - ff_hot_low_supply
     - 1.478
     - 1.508
     - 1.379
     - 0.106
     - 0.602
     - 0.013
     - 204.2
     - 63.6
     - 33.7
     - 191.0

The bias resistor adds under 0.03 nVrms and under 0.25 nV/rtHz at every
corner. The testbench alone does not move the headline figure, because the OTAs'
resistors were always in it and the network's in-circuit term equals the
estimate by hand to 0.02 %. The OTA resistors' group includes the two well
filters' strings, which add 0.05 nVrms in the band and 2.8 nV/rtHz each at
1 kHz. The white floor is set by the network (R2 and R3), about three
times the transistors' share. The OTA resistors' 30 nV/rtHz at tt is
21.4 nV/rtHz from each OTA, the degeneration strings' share of the OTA's
own white floor (OTA design note, section Degeneration).
