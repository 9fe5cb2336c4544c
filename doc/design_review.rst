Design review
=============

The plan was reviewed before design work against the requirements alone, and
its changes after the first circuit were reviewed again (DR9 to DR12). The
built channel was reviewed as a user of the IP meets it (DR13 to DR18), and
the plan of its repairs once more (DR19 to DR21). The repaired channel and
the plan of its power-down mode were reviewed last (DR22 to DR28). Each
finding below was shown with a failing case, and the plan was fixed before the
circuits were written or changed. The last column says what covers the finding
now. Figures are from ``signoff run signoff/tamgauge.toml`` with both OTAs
extracted and the other blocks as schematics, at the five corners, unless
stated; DR20 and DR22 to DR28 are covered with all four blocks extracted. The crossings are recorded in doc/crossings.rst.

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
     - The pair sits in its own n-well, fed from vdd through the well filter
       (tail at 1.005 V at ff_hot).
       Every device keeps Vds >= Vdsat + 50 mV.
     - op testbench margins at every corner (least 210 mV, OTA1 at ss_cold);
       gain (-0.19 %) and channel (0.32 %) at ff_hot_low_supply, also over
       0.45 to 0.55 V of common mode (cmrange record, 0.39 % and -0.22 %
       at worst). The ff, 1.62 V, 125 C crossing is now the locked corner
       ff_hot_low_supply.
   * - DR2
     - OTA1 at a noise gain of 1.02 sees a pole from its input capacitance and
       R1 || R2 next to its crossover, and its phase margin falls to 42 to
       55 degrees at ff_hot.
     - blocks phase_margin_ota1
     - Cf of 13 pF (80.5 x 80.5 um MIM) across R2 puts a zero above the pole.
       The simulated capacitance on fb1 is 1.8 to 2.0 pF.
     - loop testbench at every corner (71.2 degrees at ff_hot_low_supply); ac
       at ss_hot (5.74 kHz); ota_loop on the extracted OTA (60.5 degrees at
       ff_hot_low_supply, with fb2 held, which makes C3 a load on v1); with
       0.5 pF of MIM added on fb1 at ff_hot, 71.5 degrees against 71.7
       (crossings record).
   * - DR3
     - R2 and R3 of two small units give a ratio error e of 1.4 % sigma, so
       CMRR is 71 dB at one sigma and the gain spread reaches 3 % at 3 sigma.
     - misses cmrr, gain yield risk
     - Every arm is 49 units, by count: R1 and R2 of a 1 MOhm unit (0.69/317
       um), R3 and R4 of a narrow 1 MOhm unit (0.35/135.6 um), R2 and R3 as
       seven strings of seven.
     - cmrr testbench over 30 samples prints e (0.154 % sigma, -0.40 to
       +0.27 %). The 30-sample gain run reads mean and three sigma from
       -0.50 to +0.24 % (crossings record).
   * - DR4
     - CMRR and the output level depend on each OTA's DC gain with its real
       load, and OTA1 drives 100 kOhm. The buffer's output resistance in
       series with R1 moves vmid with a common-mode step.
     - likely misses cmrr, risk for channel
     - At least 86 dB of DC gain in each OTA with its load, a low buffer
       output resistance, and cmrr measured on out against ground.
     - loop testbench DC gain rows, the Tian loop gain over the feedback
       factor (OTA2 93.5 dB at worst, met; OTA1 81.9 dB at
       ff_hot_low_supply, missed and pending after three attempts); cmrr on
       out against ground, 75.25 dB worst of 30 samples at
       ff_hot_low_supply (stretch, missed, DR14). The
       buffer's 44 kOhm output resistance now works against R1 = 49 MOhm.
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
     - op testbench buffer margin at every corner (189 mV at worst,
       ff_hot_low_supply; 232 mV at ss_cold); pm_buffer at ss_cold
       (72.5 degrees).
   * - DR7
     - ngspice drops res_xhigh_po's temperature coefficient, so at -40 C the
       real R1 || R2 is about 18 % higher than simulated and CI reads OTA1's
       margin a few degrees high.
     - risk for phase_margin_ota1 at ss_cold
     - With Cf the pole and the zero move together.
     - the loop testbench at ss_cold and ss_hot with the network's units
       scaled by the card's coefficients (crossings record): OTA1 77.4 and
       76.3 degrees against 77.2 and 76.6 as simulated, OTA2 79.5 and
       84.3 degrees.
   * - DR8
     - Verilog-A noise acts only in .noise, so a noise record of the model in
       time shows numerical noise only.
     - risk of a false datasheet figure
     - Seeded trrandom or PWL sources shaped from the model's .noise, labelled
       as an estimate.
     - ``make noise-record`` drives the model with a seeded PWL record of 991
       tones shaped from its input-referred .noise (seed 11, 100 s) and reads
       1.4144 uVrms against 1.4144 uVrms from .noise at tt (model). With the
       source removed by the planted patch noise_record_no_source it fails on
       the rms (``make noise-record-fault``). doc/noise_record.rst labels the
       record as an estimate.
   * - DR9
     - Raising R3 and R4 puts their body capacitance into OTA2's loop. A
       49 MOhm R4 of w = 0.69 um units lags about 18 degrees at OTA2's 6 kHz
       crossover, and four times that at w = 1.41 um.
     - blocks phase_margin_ota2 and bandwidth
     - R3 and R4 use their own unit. It was 0.5 MOhm at w = 0.69 um (R4 of
       24.5 MOhm with 0.53 pF of body, an RC of 13 us). Since R3 equals R2
       for the supply rejection (DR13), it is a 1 MOhm unit at w = 0.35 um,
       which keeps R4's RC near 12 us. R1 and R2 use a unit of their own.
     - loop testbench pm_ota2_deg at every corner (83.2 degrees at worst);
       ac testbench at ss_cold (5.67 kHz).
   * - DR10
     - Scaling Cf down with R2 lets OTA1's feedback factor collapse above the
       network's pole, and its phase margin falls to about 45 degrees.
     - blocks phase_margin_ota1 and ota_phase_margin
     - Cf stays at 13 pF with R2 = 1 MOhm, so Cf/(Cf + C_fb1) is about 0.88
       at tt, with 1.7 pF of pair capacitance on fb1.
     - loop testbench pm_ota1_deg (71.2 degrees at worst); ota_loop
       pm_deg on the extracted OTA (60.5 degrees at worst, fb2 held); 0.5 pF
       more on fb1 at ff_hot (71.5 degrees, crossings record).
   * - DR11
     - A model that holds only each OTA's A0 and GBW predicts GBW/50 and
       misses the channel's bandwidth by more than 10 %, because the
       network's dynamics move it.
     - blocks model_bandwidth
     - The model carries each OTA's second pole and the network's R and C
       values, taken from block simulations at the same corner.
     - model testbench bw_error_pct at every corner, 2.26 % at worst (ff_hot).
       OTA2's GBW over its noise gain, the estimate that the finding
       describes, misses the transistors by 13 % at tt (model testbench,
       bw_estimate_error_signed_pct). The planted fault miller_array fails
       the bandwidth row and the model's own bandwidth row, so the model is
       seen to follow its blocks.
   * - DR12
     - The 86 dB target for each OTA's DC gain with its real load cannot be
       reached by raising R3 alone.
     - dc_gain_ota1 and dc_gain_ota2 at ff_hot_low_supply
     - The gain is added inside the OTA: a 40/7 um load with 0.10 V of
       degeneration restores the pair's Vsd, and a 24/4 um driver with 5 uA
       raises gm6.
     - loop testbench gain rows, with known-answer cases loop_loaded_gain,
       loop_loaded_half_gain and loop_low_gain. OTA2 reads 93.1 dB at worst,
       met. OTA1 reads 81.9 to 84.9 dB, missed after three recorded attempts
       and pending.
   * - DR13
     - out - vmid took vdd's ripple at -43 dB at 100 Hz, -23 dB at 1 kHz and
       +2.4 dB at 100 kHz (tt). vmid carries half of the ripple and out
       follows it only within the channel's lag, and each pair's n-well
       couples into fb1 or fb2 through its gate-to-body capacitance.
     - supply rejection that no row saw
     - The wells take vdd through an RC filter (7.3 MOhm, 3.6 pF, cut to
       1.76 MOhm by DR26), R3 equals
       R2 and carries a copy of Cf (with 1/49 of it across R4) so that the two
       wells' currents cancel in size and phase, and xcbal across R1 balances
       the network's lag.
     - psrr testbench rows psrr_100hz, psrr_1khz and psrr_100khz at five
       corners, worst 74.95, 54.92 and 24.06 dB (ss_cold, ss_cold,
       ff_hot_low_supply), with known-answer cases psrr_*; psrr_split prints
       every path at five corners (supply-rejection note)
   * - DR14
     - CMRR was judged at tt alone, and ff_hot_low_supply has about twice
       tt's common-mode gain.
     - stretch row unjudged at four corners
     - The split showed the OTAs' common-mode error terms and e sharing the
       worst samples, with the OTA terms largest at ff_hot_low_supply. Two attempts on them (a pfet cascode on
       the pair, an lvt mirror load) did not reach 80 dB and were not
       adopted. The stretch row gates nothing, and signoff prints its miss.
     - cmrr testbench, 30 samples at five corners, printing e and the split
       of the common-mode gain (ratio_term, vmid_term, ota1_term, ota2_term),
       with known-answer cases cmrr_*. Worst of 30 samples: 75.25 dB at ff_hot_low_supply (OTA1's
       term) and 77.35 dB at tt (e = -0.40 %), datasheet, section CMRR.
   * - DR15
     - Kit poly resistors were read as silent in .noise, so the OTA's
       degeneration strings and Rz would be missing from the white floor.
     - record of the white floor
     - In this kit with ngspice 45 the res_high_po devices are plain and
       noisy, and only the body of res_xhigh_po is silent. The noise
       testbench adds a plain noisy resistor with a cancelling VCCS across
       every res_xhigh_po arm (network, divider, the OTAs' well strings),
       and fails a run where a body is missing or counted twice.
     - noise testbench at five corners (1.41 uVrms at tt, 1.53 uVrms at
       ss_hot; white floor 190.6 nV/rtHz at tt, set by R2 and R3), known-answer
       cases noise_*; the degenerated load against the same nfets with the
       strings shorted in the OTA design note (``make load-noise``)
   * - DR16
     - The ADC's 10 pF was a static load. Reset to 0 V and switched onto out
       at +10 mV of input (ss_cold), it pulled out down to 58 mV, and the
       class-A pull-up took 101 us to bring out back within 1 mV and 153 us
       within 0.2 mV.
     - sampling error that no row saw
     - A sampling testbench resets the 10 pF and switches it across out and
       vmid through lvt transmission gates, at +10 and -10 mV of input.
     - project row acquisition_time (at most 200 us) at five corners,
       135.7 us at worst (ss_cold) and 100.9 us at tt, with known-answer cases
       sampling_*
   * - DR17
     - out sits at vdd/2, so an ADC referred to vss reads the supply.
     - integration error
     - The ADC samples out against vmid, and the datasheet says so.
     - sampling testbench, which loads vmid as that ADC does; datasheet,
       section Sampling
   * - DR18
     - ``make sim`` failed on a fresh clone because the layout was not built
       first, and CI did not install patch.
     - a new user's first command failed
     - sim depends on layout, and .ci/run installs and checks patch. The
       README has a set-up section.
     - .ci/run on a fresh clone with an empty HOME
   * - DR19
     - The first supply-rejection rows (80 dB at 100 Hz, 60 dB at 1 kHz)
       lay beyond the floor that vmid at vdd/2 sets, 100 BW/f input-referred.
     - two rows out of reach as planned
     - Rows from the floor: 74 dB at 100 Hz, 54 dB at 1 kHz and 20 dB at
       100 kHz. Each path is fixed at its source, and the wells cancel by the
       network's symmetry, not by chance against the vmid path.
     - psrr and psrr_split testbenches at five corners. The vmid path sits
       0.02 to 0.19 dB above 100 BW/f at every corner.
   * - DR20
     - Once the bias and mid-rail blocks are drawn, extraction renumbers
       their devices, and testbenches that read devices by instance name
       break.
     - CI would fail when those layouts are listed
     - Testbenches read labelled nets: the reference current as v(degen)
       over a copy of the degeneration string that the testbench places,
       the start-up as off when sense sits within 0.1 V of vdd, and the
       divider through a second mid-rail cell. The margin table leaves out
       devices under 1 % of the reference current and counts them. The
       buffer's loop opens at the mid-rail cell's vmid_sense port. The
       start-up fault patches the bias block's layout script too.
     - every channel testbench on the four extracted blocks at five corners
       (``signoff run signoff/tamgauge.toml``); both start-up faults caught
       on the drawn bias block, and open_startup_bias in
       signoff/tamgauge_bias.toml; known-answer cases op_off_device,
       op_on_device, op_no_reference, bias_startup_* and buffer_loop_*
   * - DR21
     - A gain of 250 would put OTA2 at a noise gain of 250, taking the
       bandwidth at ss_cold to about 1.2 kHz and the acquisition time to
       about 1 ms.
     - the later gain mode would miss two rows
     - The mode switches part of Cc or raises OTA2's second-stage current.
     - open: the mode is not built, and its rows come with it
   * - DR22
     - The cmrr testbench took the common-mode gain from out alone, so
       vmid's own move (R1's common-mode current into 44 kOhm, 0.9e-3 in
       every sample) counted against the channel, although the ADC samples
       out - vmid.
     - stretch row read on the wrong output
     - cmrr_db is read on out - vmid, and cmrr_out_db on out alone is
       printed beside it with the split.
     - cmrr testbench, 30 samples at five corners; known-answer case
       cmrr_vmid_against_ratio
   * - DR23
     - R3 and R4 on the narrow unit raised e's sigma from 0.117 to 0.154 %.
     - stretch row met before, missed now
     - One attempt: R3 and R4 on R1's 0.69 um unit gave e a sigma of
       0.102 % with every PSRR row and phase margin held, but R4's 48 us
       body took the wake-up at ss_cold to 306 us and the acquisition time
       to 184 us. Not kept; the lower network impedance is left to the gain
       mode.
     - doc/records/e_sigma_attempt1.rst; cmrr testbench
   * - DR24
     - The white floor (190 nV/rtHz at tt) and the whole-band output noise
       that an unfiltered ADC sample sees were not stated.
     - the user cannot size the ADC's filter
     - The noise testbench prints white_floor_input_nv and
       output_noise_out_vmid_mvrms at every corner, and the datasheet
       states both.
     - noise testbench at five corners; two known-answer cases
   * - DR25
     - A wide, short divider switch sat in deep triode, read as a margin of
       -478 mV at ss_cold, and leaked 161 nA at ff_hot in pd.
     - a met row fails at five corners; hot power-down current
     - The switch is two pfet_01v8 of 12/4 um in parallel (3.7 to 3.9 kOhm,
       0.57 to 0.82 mV of drop, 0.22 nA in pd at ff_hot). The margin table
       counts a device with |Vds| under 5 mV and |Vgs| over 90 % of the
       supply as a conducting switch, lists it apart, and fails when the
       count differs from the two that op.sp states for the schematics.
     - op testbench at five corners; known-answer cases op_switch_weak and
       op_switch_extra; pd_current testbench at ff_hot
   * - DR26
     - Every pd edge kicks the pairs' n-wells, which relaxed through the
       7.3 MOhm filter in about 60 us; the wake-up read 291 us at ss_cold.
     - wake_up_time met by 3 % on the schematic
     - A hold of the wells on vdd until 30 to 47 us after release was tried
       and read 307.5 us, because OTA2's well is kicked again as its loop
       leaves slewing. The filter is cut to 1.76 MOhm (6.3 us), and
       psrr_100khz rechecked.
     - wake_up testbench at five corners; psrr testbench at five corners
   * - DR27
     - The plan said out keeps its charge in pd; it is dragged by Cc and the
       network pulls out and vmid together.
     - datasheet claim wrong
     - The datasheet states where out and vmid drift and that the ADC must
       not sample during pd. Cases (a) and (c) start from the drifted state.
     - wake_up testbench, which prints out and vmid at the end of case (c)'s
       pd; datasheet
   * - DR28
     - A dead channel could pass the wake-up by chance of the band, and the
       power-down current read -0.01 nA at ss_cold.
     - a fault could pass; a negative figure
     - Each case's settled level must be 50 times the input within 3 %, and
       out - vmid must stay in the band over the window's last 100 us. The
       pd_current testbench tightens abstol until two runs agree within 2 %,
       averages after 4.3 ms of pd, and fails on a negative average.
     - wake_up and pd_current testbenches with their known-answer cases;
       fault open_rearm_wake_up
