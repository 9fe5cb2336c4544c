OTA DC gain with its real load (attempt 1)
==========================================

Figures are from the block's own testbench on the schematic unless stated.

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
