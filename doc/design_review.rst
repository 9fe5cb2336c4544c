Design review
=============

The plan was reviewed before design work against the requirements alone. Each
finding below was shown with a failing case, and the plan was fixed before the
first circuits were written. The last column says what covers the finding now
and what is left to a later stage. Figures are from
``signoff run signoff/tamgauge.toml`` on the schematic unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 23 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - At ff_hot the lvt pair with its body on its source sits with its source
       at 0.763 V against a load node near 0.75 V, so it leaves saturation and
       the channel gain falls to about 38.
     - blocks gain_error and channel at ff_hot
     - The pair sits in its own n-well on vdd (tail at 1.005 V at ff_hot).
       Every device keeps Vds >= Vdsat + 50 mV.
     - op testbench margins at every corner (least 164 mV, OTA1 at ff_hot);
       gain (-0.58 %) and channel (1.35 %) at ff_hot. The crossing ff,
       1.62 V, 125 C is a later stage and was not run.
   * - DR2
     - OTA1 at a noise gain of 1.02 sees a pole from its input capacitance and
       R1 || R2 next to its crossover, and its phase margin falls to 42 to
       55 degrees at ff_hot.
     - blocks phase_margin_ota1
     - Cf of 9.8 pF (70 x 70 um MIM) across R2 puts a zero above the pole.
       The simulated input capacitance is about 2 pF.
     - loop testbench at every corner (78.7 degrees at ff_hot); ac at ss_hot
       (5.34 kHz). The run with 0.5 pF added on fb1 at ff_hot is a later
       stage and was not run.
   * - DR3
     - R2 and R3 of two small units give a ratio error e of 1.4 % sigma, so
       CMRR is 71 dB at one sigma and the gain spread reaches 3 % at 3 sigma.
     - misses cmrr, gain yield risk
     - Every arm is 28 units of one res_xhigh_po (1.41/118 um), R2 and R3 as
       seven strings of four, so the ratio holds by count.
     - cmrr testbench over 30 samples prints e (0.147 % sigma at tt). The
       30-sample gain run outside CI is a later stage and was not run.
   * - DR4
     - CMRR and the output level depend on each OTA's DC gain with its real
       load, and OTA1 drives 100 kOhm. The buffer's output resistance in
       series with R1 moves vmid with a common-mode step.
     - likely misses cmrr, risk for channel
     - At least 86 dB of DC gain in each OTA with its load, a low buffer
       output resistance, and cmrr measured on out against ground.
     - op testbench DC gain rows, both missed and pending (OTA1 57.6 dB,
       OTA2 83.6 dB at ff_hot); cmrr testbench on out against ground
       (69.3 dB, stretch, missed). The buffer's output resistance is 43 kOhm
       at tt (midrail testbench) and was not lowered.
   * - DR5
     - A dead reference passes supply_current, offset_sigma and
       reference_startup, and a start-up that never turns off passes too.
     - false passes
     - The supply, startup and op testbenches print nothing unless the
       reference current lies in 0.30 to 0.85 uA, startup also needs the
       start-up branch under 1 % of it, and offset divides by the gain it
       measures and prints nothing when that gain is not near 50.
     - planted fault open_startup, which fails reference_startup and
       channel_typical (faults check); known-answer cases startup_dead_core,
       startup_branch_on, supply_dead_core and offset_dead_channel.
   * - DR6
     - A buffer with an lvt pfet pair at vmid = 0.81 V leaves its tail about
       0.07 V at ss_cold.
     - risk for vmid and pm_buffer
     - nfet_01v8_lvt pair with an nfet tail; ibias_mid is a sourcing leg.
     - op testbench buffer margin at every corner (231 mV at ss_cold);
       pm_buffer at ss_cold (74.0 degrees).
   * - DR7
     - ngspice drops res_xhigh_po's temperature coefficient, so at -40 C the
       real R1 || R2 is about 18 % higher than simulated and CI reads OTA1's
       margin a few degrees high.
     - risk for phase_margin_ota1 at ss_cold
     - With Cf the pole and the zero move together.
     - the loop testbench at ss_cold and ss_hot with the network's units
       scaled by the card's coefficients, recorded in the crossings note. This
       is a later stage and was not run.
   * - DR8
     - Verilog-A noise acts only in .noise, so a noise record of the model in
       time shows numerical noise only.
     - risk of a false datasheet figure
     - Seeded trrandom or PWL sources shaped from the model's .noise, labelled
       as an estimate.
     - a make target that compares the record's rms with .noise within 10 %.
       The model is a later stage and is not built.
