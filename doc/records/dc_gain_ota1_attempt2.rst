OTA DC gain with a longer pair and load (attempt 2)
===================================================

Figures are from the block's own testbench on the schematic unless stated.

- Symptom: with the load at L = 10 um and the pair at the matching optimum of
  L = 20 um, the DC gain rose by only 0.3 to 0.5 dB (OTA testbench during
  design).
- Cause: the second stage still sees 100 kOhm, and lengthening the first
  stage's devices does not lift its gain by the factor that length alone
  would suggest.
- Fix: none. The longer pair doubled the input capacitance to 4 pF, which
  moves OTA1's fb1 pole down, so the pair stays at L = 10 um and the load at
  L = 5 um, and the op testbench rows stay pending.
