OTA DC gain with its real load (attempt 3)
==========================================

Figures are from the block's own testbench on the schematic unless stated.

- Symptom: with the load at 40/7 um, a 0.10 V degeneration drop, a 24/4 um
  driver and ten second-stage load units (5 uA), OTA1 reaches 64.6 to
  67.7 dB with R3 = 100 kOhm and 77.4 to 80.3 dB with R3 = 0.5 MOhm, the
  network's value since, against 86 dB (extracted OTA). OTA2 now reaches 90.1 dB or more at every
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
    and 81.6 dB at 4, 6 and 8 uA, ff_hot_low_supply, R3 = 0.5 MOhm),
    because ro6 falls as gm6 rises. With gm6 at its weak-inversion limit
    and ideal loads, the stage stack reaches 86.6 dB at R3 = 0.5 MOhm and
    72.7 dB at 100 kOhm.

- Fix: none within this topology and current. A first-stage cascode does not
  fit the headroom (attempt 1), and an R3 of about 2 MOhm, which the stack
  would need, puts R4's body capacitance into OTA2's loop. The row
  dc_gain_ota1 stays pending with its best figure. OTA2's row is met.
