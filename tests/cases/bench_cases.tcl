# Known answers on the ideal stand-ins of tests/cases/ideal_cells.spice.
# With R4 = 48 units the gain is 49 and the ratio error e = 48/49 - 1 = -2.04 %,
# so out - vmid = -0.0204 (vmid - 0.5) + 49 vd. At vmid = 0.9 V that is -1.63 %
# of 0.5 V at zero input, -3.63 % at +10 mV and +0.37 % at -10 mV; at
# vmid = 0.36 V (ratio 0.2) it is +0.57, -1.43 and +2.57 %.

case channel_worst_positive channel {gain_arm 48} {
    {error_pct 3.55 3.80} {error_zero_pct -1.75 -1.55}
    {error_positive_pct -3.80 -3.55} {error_negative_pct 0.25 0.45}
}
case channel_worst_negative channel {gain_arm 48 midrail_ratio 0.2} {
    {error_pct 2.49 2.65} {error_zero_pct 0.49 0.65}
    {error_positive_pct -1.51 -1.35} {error_negative_pct 2.49 2.65}
}
case channel_dead_output channel {ota_transconductance 1e-12} {
    {error_pct 50 1e6}
}

case gain_low gain {gain_arm 48} {{error_pct -2.1 -1.9} {gain 48.9 49.1}}
case gain_high gain {gain_arm 50} {{error_pct 1.9 2.1} {gain 50.9 51.1}}

# -8.16 mV at out over a gain of 49
case offset_ratio_error offset {gain_arm 48} {{vos_mv -0.177 -0.157} {gain 48.9 49.1}}
case offset_dead_channel offset {ota_transconductance 1e-12} {{absent vos_mv}}

# GBW over the noise gain of 50
case ac_single_pole ac {} {{bw_khz 5.8 6.2} {gain 49.9 50.1}}
case ac_half_gbw ac {ota_transconductance 0.5m} {{bw_khz 2.9 3.1}}

# Second pole at 600 kHz: OTA1 crosses at 268 kHz with 65.9 degrees and
# OTA2 at 6 kHz with 89.4 degrees; the buffer has one pole, 90 degrees.
case loop_two_poles loop {ota_pole2 600e3} {
    {pm_ota1_deg 64.9 66.9} {ugf_ota1_khz 255 281}
    {pm_ota2_deg 88.9 89.9} {pm_buffer_deg 89.5 90.5}
}
case loop_no_crossing loop {ota_transconductance 1e-12} {{fails}}

# The stand-in core follows the ramp, so it settles as the ramp ends at 10 us.
case startup_ramp startup {} {{settle_us 9.0 10.5}}
case startup_dead_core startup {core_resistance 1e15} {{absent settle_us}}
case startup_branch_on startup {start_gate 0} {{absent settle_us}}

# Each OTA stand-in draws its leg's copy of the core current through rbias,
# the midrail's 0.9 uA through its sourcing leg and 0.2 uA in its divider, and
# the core (1.8 V - Vgs - v(degen))/2 MOhm of about 0.54 uA: three times the
# core and 1.1 uA.
case supply_resistive supply {} {{idd_ua 2.55 2.9}}
case supply_dead_core supply {core_resistance 1e15} {{absent idd_ua}}

# The stand-in network and divider are silent, as res_xhigh_po's bodies
# are, so their whole noise comes from the testbench's added resistors and
# must equal the ideal-OTA figure: 57 nV/rtHz over 9.9 Hz, and 12.2 nV over
# 9.9 Hz through the divider. Each OTA stand-in carries a kit-shaped
# 16.255 kOhm in series with its input, 16.41 nV/rtHz at 27 C, and both
# reach the input with a weight of one: 23.21 nV/rtHz, 73.0 nVrms. The
# bias stand-in's four string segments are kit res_high_po too, so six make
# noise; the stand-in's legs carry none of theirs to the input.
case noise_every_resistor noise {} {
    {vn_network_uvrms 0.174 0.184} {vn_network_by_hand_uvrms 0.174 0.184}
    {vn_divider_uvrms 0.0118 0.0125} {vn_ota_resistors_uvrms 0.0716 0.0745}
    {vn_uvrms 0.189 0.198} {vn_transistors_uvrms 0 0.001}
    {vn_no_resistors_uvrms 0 0.001}
    {white_network_nv 55.5 58.5} {white_ota_resistors_nv 22.7 23.7}
    {white_floor_input_nv 61 64} {high_po_resistors 6 6} {xhigh_po_resistors 3 3}
}
# Each stand-in well string (1 MOhm, 128.7 nV/rtHz) enters its OTA's input
# at 0.01 by default, which the figures above carry as 1.8 nV/rtHz. At 0.1
# the two wells give 18.2 nV/rtHz and the OTAs' resistors 29.5 nV/rtHz,
# 92.8 nVrms. Four times the well's resistance doubles its term to 36.4 nV,
# and the group rises to 43.2 nV/rtHz.
case noise_well_string noise {ota_well_coupling 0.1} {
    {white_ota_resistors_nv 28.8 30.2} {vn_ota_resistors_uvrms 0.0905 0.0951}
    {vn_network_uvrms 0.174 0.184}
}
case noise_well_string_quadrupled noise {ota_well_coupling 0.1 ota_well_resistance 4meg} {
    {white_ota_resistors_nv 42.2 44.2}
}
# Twice the network and twice the OTA's resistor: both terms rise by sqrt(2).
case noise_network_doubled noise {network_scale 2} {
    {vn_network_uvrms 0.246 0.260} {vn_ota_resistors_uvrms 0.0716 0.0745}
}
case noise_ota_resistor_doubled noise {ota_resistor 32.255k} {
    {vn_ota_resistors_uvrms 0.1013 0.1053} {vn_network_uvrms 0.174 0.184}
}
# Out - vmid over the whole band: the channel's 61.6 nV/rtHz without the
# divider, times 50 over the noise bandwidth of its 6 kHz pole, is 0.299
# mVrms. The divider's 193 nV/rtHz cancels within that bandwidth and stands
# alone above it, up to the buffer's closed-loop pole at 1 MHz, 0.241 mVrms.
# Together 0.384 mVrms. Half the OTAs' transconductance halves the channel's
# bandwidth and leaves its floor, so the channel's part falls to 0.211.
case noise_output_whole_band noise {} {
    {output_noise_out_vmid_mvrms 0.373 0.395} {white_floor_input_nv 61 64}
}
case noise_output_half_bandwidth noise {ota_transconductance 0.5m} {
    {output_noise_out_vmid_mvrms 0.311 0.331} {white_floor_input_nv 61 64}
}
# A silent body, a res_xhigh_po body that makes noise of its own (it would be
# counted twice), an open arm and a run without its device plots must fail.
case noise_silent_body noise {ota_resistor_noisy 0} {{fails}}
case noise_body_counted_twice noise {xhigh_body_noisy 1} {{fails}}
case noise_open_arm noise {network_r2 1e12} {{fails}}
log_case noise_no_device_plots noise noise_no_device_plots.log {{fails}}

# e = -2.04 %, common-mode gain 0.0204 against 49: 67.6 dB on out - vmid and
# on out alone, since vmid is stiff. The split gives the ratio term -e, and
# OTA1's finite gain (1e5) adds g (1 + k) 1.02/1e5, or 5.0e-4. OTA2's error is
# -out/1e5, so its term is -(1 + g) 0.0204/1e5 = -1.0e-5 with g = 48.
case cmrr_ratio_error cmrr {gain_arm 48} {
    {ratio_error_pct -2.08 -2.00} {cmrr_db 67.3 67.9} {cmrr_out_db 67.3 67.9}
    {common_gain 0.0205 0.0213} {common_gain_out 0.0205 0.0213}
    {ratio_term 0.0200 0.0208} {ota1_term 4.7e-4 5.3e-4} {vmid_term -1e-5 1e-5}
    {ota2_term -1.1e-5 -0.9e-5} {term_residual -2e-5 2e-5}
}
# 49 MOhm behind the buffer's loop gain of 1000 is 48.95 kOhm at vmid. The
# common-mode step moves R1's current, so vmid moves by 48.95k/(4.9M + 48.95k)
# of it, 0.00989. out follows with g k = 1 and reads 0.0100 with OTA1's
# 5.1e-4 (73.6 dB), while out - vmid keeps OTA1's share alone (99.8 dB).
case cmrr_vmid_term cmrr {midrail_output_resistance 49meg} {
    {vmid_term -1e-5 1e-5} {vmid_term_out 0.0095 0.0103} {ota1_term 4.8e-4 5.4e-4}
    {ratio_term -1e-5 1e-5} {common_gain 4.8e-4 5.4e-4} {common_gain_out 0.0100 0.0108}
    {term_residual -2e-5 2e-5} {cmrr_db 99.4 100.2} {cmrr_out_db 73.3 73.9}
}
# With e = +2.04 % (R4 = 50 units) the ratio term is -0.0204 and g k = 50/49,
# so vmid's 0.00989 adds 0.0101 on out alone, which then reads -0.0098
# (74.3 dB at a gain of 51), and (g k - 1) of it, 2.0e-4, on out - vmid,
# which reads -0.0197 (68.3 dB). Out + vmid, or one figure taken for the other, falls outside.
case cmrr_vmid_against_ratio cmrr {gain_arm 50 midrail_output_resistance 49meg} {
    {ratio_error_pct 2.00 2.08} {ratio_term -0.0208 -0.0200} {vmid_term 1.8e-4 2.2e-4}
    {vmid_term_out 0.0097 0.0105} {common_gain -0.0201 -0.0193} {common_gain_out -0.0102 -0.0094}
    {cmrr_db 68.0 68.6} {cmrr_out_db 74.0 74.6} {term_residual -2e-5 2e-5}
}
# A gain of 1e4 at the same GBW raises OTA1's term tenfold, to 5.1e-3:
# 79.8 dB. (A lower transconductance would also cut the GBW, and the loops
# would not settle within the windows.)
case cmrr_ota1_term cmrr {ota_pole_resistance 10meg} {
    {ota1_term 0.0049 0.0053} {ota2_term -1e-4 1e-4} {vmid_term -1e-5 1e-5}
    {term_residual -5e-5 5e-5} {cmrr_db 79.5 80.1} {cmrr_out_db 79.5 80.1}
}
# Each OTA takes 1e-4 of its common mode as input error, which OTA1's term
# carries as -50e-4 and OTA2's as +50e-4, so the two cancel to OTA1's
# finite-gain share: -4.49e-3 and +5.0e-3.
case cmrr_ota_common_error cmrr {ota_common_error 1e-4} {
    {ota1_term -0.0047 -0.0043} {ota2_term 0.0048 0.0052} {common_gain 3e-4 7e-4}
    {term_residual -2e-5 2e-5}
}
case cmrr_dead_channel cmrr {ota_transconductance 1e-12} {{fails}}

# CMRR SAMPLES
# The worst of 78.2, 85 and 91 dB is the sample with e = 0.52 %, whose split
# keeps its signs. Three samples give the middle value as the median, four
# (with 88 dB) the mean of the two middle ones, and the worst sits at the
# lowest number in one folder and the highest in the other.
log_case cmrr_samples_worst_lowest cmrr_samples cmrr_samples/worst_lowest {
    {samples 3 3} {worst_sample 1 1} {worst_cmrr_db 78.1 78.3} {worst_cmrr_out_db 79.5 79.7}
    {worst_common_gain -0.00615 -0.00613} {worst_ratio_error_pct 0.51 0.53}
    {worst_ratio_term -0.00521 -0.00519} {worst_vmid_term_out 0.00089 0.00091}
    {worst_ota1_term -0.00211 -0.00209} {worst_ota2_term 0.00024 0.00026}
    {median_cmrr_db 84.9 85.1} {median_common_gain 0.0014 0.00142}
    {median_abs_common_gain 0.0028 0.00282} {median_ratio_term 0.00049 0.00051}
    {median_abs_ratio_term 0.00209 0.00211} {median_ota1_term -0.00041 -0.00039}
    {least_cmrr_out_sample 1 1} {least_cmrr_out_db 79.5 79.7}
}
log_case cmrr_samples_worst_highest cmrr_samples cmrr_samples/worst_highest {
    {samples 4 4} {worst_sample 11 11} {worst_cmrr_db 78.1 78.3}
    {worst_ratio_term -0.00521 -0.00519} {worst_ota1_term -0.00211 -0.00209}
    {median_cmrr_db 86.4 86.6} {median_ratio_term 0.00084 0.00086}
    {median_abs_ratio_term 0.00164 0.00166} {median_ota1_term -0.00036 -0.00034}
    {sigma_ratio_error_pct 0.326 0.328}
}
# The least CMRR on out alone may belong to another sample than the worst on
# out - vmid.
log_case cmrr_samples_out_worst_apart cmrr_samples cmrr_samples/out_worst_apart {
    {worst_sample 1 1} {worst_cmrr_db 78.9 79.1} {worst_cmrr_out_db 80.4 80.6}
    {least_cmrr_out_sample 2 2} {least_cmrr_out_db 78.5 78.7}
}
# A term missing, a value ngspice could not compute, a sample with no log,
# two corners in one folder and no folder at all must fail.
log_case cmrr_samples_missing_term cmrr_samples cmrr_samples/missing_term {{fails}}
log_case cmrr_samples_garbled_value cmrr_samples cmrr_samples/garbled_value {{fails}}
log_case cmrr_samples_no_log cmrr_samples cmrr_samples/no_log {{fails}}
log_case cmrr_samples_mixed_corners cmrr_samples cmrr_samples/mixed_corners {{fails}}
log_case cmrr_samples_no_folder cmrr_samples cmrr_samples/nowhere {{fails}}

# OTA1 drives R3 into OTA2's held fb2 and R2 + R1 to vmid, 98.0 kOhm in
# all, so 100 kOhm of output resistance halves its 100 dB to 93.9 dB. OTA2
# drives R4 + R3 (5.0 MOhm) to the held v1 and keeps 99.8 dB. Half the
# transconductance takes 6 dB from both.
case loop_loaded_gain loop {ota_output_resistance 100k} {
    {gain_ota1_db 93.7 94.1} {gain_ota2_db 99.6 100.0}
    {feedback_ota1 0.975 0.985} {feedback_ota2 0.0198 0.0202}
}
case loop_loaded_half_gain loop {ota_output_resistance 100k ota_transconductance 0.5m} {
    {gain_ota1_db 87.7 88.1} {gain_ota2_db 93.6 94.0}
}
case loop_low_gain loop {ota_transconductance 0.1m} {
    {gain_ota1_db 79.8 80.2} {gain_ota2_db 79.8 80.2}
}

# Margins: a drain at 1.5 V leaves about 1.2 V, one at 0.1 V sits in triode
# and goes negative; the least must be found in either order.
case op_first_tight op {first_drain 0.1} {
    {margin_ota1_mv -500 50} {margin_ota2_mv -500 50} {margin_buffer_mv 400 2000}
}
case op_second_tight op {second_drain 0.1} {
    {margin_ota1_mv -500 50} {margin_ota2_mv -500 50} {margin_buffer_mv 400 2000}
}
case op_both_loose op {} {
    {margin_ota1_mv 900 1450} {margin_ota2_mv 900 1450} {switches 2 2}
}

# The two halves of the mid-rail stand-in's divider switch are the
# conducting switches that op.sp expects. Made 8 um long they drop some
# 14 mV and the count falls to 0; with both OTAs' headroom devices at 1 mV
# under a gate at the supply, two more are counted. Either count must fail.
case op_switch_weak op {divider_switch_length 8} {{fails}}
case op_switch_extra op {headroom_gate 1.8 first_drain 1m} {{fails}}
case op_dead_core op {core_resistance 1e15} {{fails}}

# The margin table cut short, and a log with no table, must fail.
log_case op_table_short op op_table_short.log {{fails}}
log_case op_table_missing op op_table_missing.log {{fails}}

# A bias device in triode at 1.7 uV carries 2 pA, under 1 % of the 0.497 uA
# reference, and is left out as off; at 10 nA it conducts and its -189 mV
# counts. Without the reference current the rule has no scale and must fail.
log_case op_off_device op op_table_off_device.log {
    {margin_bias_mv 199 201} {margin_ota1_mv 253 255} {margin_buffer_mv 320 322}
}
log_case op_on_device op op_table_on_device.log {{margin_bias_mv -190 -188}}
log_case op_no_reference op op_table_no_reference.log {{fails}}

# Each stand-in OTA draws its leg's copy of the core current through rbias and
# its ibias pin, the mid-rail stand-in 0.2 uA in its 9 MOhm divider, and the
# bias stand-in its 0.9 uA sourcing leg and a core of (1.8 V - Vgs - v(degen))
# /core_resistance over its 151 kOhm string, about 0.54 uA at 2 MOhm and
# 0.97 uA at 1 MOhm.
case currents_resistive currents {} {
    {idd_ota1_ua 0.50 0.58} {idd_ota2_ua 0.50 0.58} {ibias_ota1_ua 0.50 0.58}
    {ibias_ota2_ua 0.50 0.58} {idd_midrail_ua 0.195 0.205} {idd_bias_ua 1.35 1.55}
    {idd_total_ua 2.6 2.85}
}
case currents_strong_core currents {core_resistance 1meg} {
    {idd_bias_ua 1.75 2.0} {idd_midrail_ua 0.195 0.205} {idd_ota1_ua 0.90 1.03}
}

# The stand-in divider puts half of vdd's ripple on vmid, and out follows
# vmid through both loops: out - vmid = -(50 + 1/0.98) (jf/GBW) vmid, so
# PSRR = 50 GBW/(0.5 x 51.02 f) = 1.96 GBW/f, 75.4 dB at 100 Hz with a GBW
# of 300 kHz and 15.4 dB at 100 kHz, where PSRR = 100 BW/f still holds for a
# single pole. A quarter of the ripple, or twice the GBW, gains 6.0 dB.
case psrr_vmid_lag psrr {} {
    {psrr_100hz_db 75.1 75.7} {psrr_1khz_db 55.1 55.7} {psrr_100khz_db 15.1 15.8}
    {supply_100hz_db -41.7 -41.1} {gain 49.9 50.1}
}
case psrr_quarter_ripple psrr {midrail_ratio 0.25} {
    {psrr_100hz_db 81.1 81.7} {psrr_1khz_db 61.1 61.7}
}
case psrr_double_gbw psrr {ota_transconductance 2m} {
    {psrr_100hz_db 81.1 81.7} {psrr_1khz_db 61.1 61.7}
}
case psrr_dead_channel psrr {ota_transconductance 1e-12} {{fails}}

# SAMPLING
# With 100 kOhm behind each OTA's output, the reset capacitor (10.07 pF at tt)
# pulls out onto vmid, and out recovers through 100 kOhm inside OTA2's loop
# (GBW 300 kHz over a noise gain of 50). The loop's two poles are at 25.4 us
# and 1.07 us, and the slow one carries 0.5 V times 1.07/25.4 = 22 mV of
# overshoot, which is back within 0.25 mV after 25.4 us times ln(22/0.25),
# about 114 us, at either polarity.
case sampling_known_tail sampling {ota_output_resistance 100k} {
    {acquisition_us 106 122} {acquisition_positive_us 106 122} {acquisition_negative_us 106 122}
    {level_positive_mv 497 503} {level_negative_mv -503 -497} {kick_positive_mv 480 510}
}
# out must be pulled up after the positive closing and down after the
# negative one. A 1 uA limit on either side slews that half and lengthens its
# tail, so the worst must follow the limited polarity in both orders.
case sampling_positive_slower sampling {ota_output_resistance 100k ota_source_limit 1u} {
    {acquisition_us 125 400} {acquisition_positive_us 125 400} {acquisition_negative_us 106 122}
}
case sampling_negative_slower sampling {ota_output_resistance 100k ota_sink_limit 1u} {
    {acquisition_us 125 400} {acquisition_positive_us 106 122} {acquisition_negative_us 125 400}
}
# A second pole at 1 kHz leaves OTA2's loop about 22 degrees of margin, so
# out still rings by millivolts at the end of each window.
case sampling_never_settles sampling {ota_pole2 1e3} {{fails}}
case sampling_dead_channel sampling {ota_transconductance 1e-12} {{fails}}

# The bias block alone: the stand-in's legs copy the core current, which
# follows the ramp and settles as the ramp ends at 10 us.
case bias_startup_ramp bias_startup {} {{settle_us 9.0 10.5}}
case bias_startup_dead_core bias_startup {core_resistance 1e15} {{absent settle_us}}
case bias_startup_branch_on bias_startup {start_gate 0} {{absent settle_us}}

# The stand-in buffer has 60 dB at DC and one pole at 1 kHz, so its loop
# crosses at 1 MHz with 90 degrees; half the transconductance halves the
# crossover and takes 6 dB.
case buffer_loop_one_pole buffer_loop {} {
    {pm_deg 89.5 90.5} {ugf_khz 950 1050} {loop_dc_db 59.9 60.1}
}
case buffer_loop_half_gm buffer_loop {midrail_transconductance 0.5m} {
    {pm_deg 89.5 90.5} {ugf_khz 475 525} {loop_dc_db 53.9 54.1}
}
case buffer_loop_dead buffer_loop {midrail_transconductance 1e-12} {{fails}}

# Both loops through the network, with the second pole at 600 kHz as in
# loop_two_poles: OTA1 holds 65.9 degrees and OTA2 89.4, so the lesser is
# OTA1's. 270.6 pF on fb2 puts a pole at 6 kHz in OTA2's feedback (R3 || R4
# of 98 kOhm), where its loop of 6 kHz/f crosses at 0.786 of that pole with
# 51.8 degrees, less 0.45 of the second pole's lag: OTA2 is then the lesser.
case network_loop_two_poles network_loop {ota_pole2 600e3} {
    {pm_ota1_deg 64.9 66.9} {pm_ota2_deg 88.9 89.9} {pm_deg 64.9 66.9}
}
case network_loop_feedback_pole network_loop {ota_pole2 600e3 network_fb2_capacitance 270.6p} {
    {pm_ota1_deg 64.9 66.9} {pm_ota2_deg 50.6 52.2} {pm_deg 50.6 52.2}
}
case network_loop_dead network_loop {ota_transconductance 1e-12} {{fails}}

# POWER-DOWN
# In pd the stand-ins draw standby_current and nothing else from vdd.
case pd_current_known pd_current {standby_current 10n} {{pd_current_na 9.9 10.1}}
case pd_current_double pd_current {standby_current 20n} {{pd_current_na 19.8 20.2}}
case pd_current_negative pd_current {standby_current -10n} {{fails}}

# OTA2 closes its loop at 300 kHz over a noise gain of 50, tau = 26.5 us.
# Held at 0 V in pd, both integrators restart together, and out - vmid
# settles from -0.9 V to 0.25 mV of +0.5 V in 217 us, 8.2 tau, in all three
# cases (a pure pole from 1.4 V would take 8.6 tau).
case wake_up_known wake_up {} {
    {wake_up_us 205 230} {wake_a_us 205 230} {wake_b_us 205 230} {wake_c_us 205 230}
    {level_a_mv 495 505} {level_c_mv 495 505}
}
case wake_up_half_gm wake_up {ota_transconductance 0.5m} {{wake_up_us 415 450}}

# With a long standby_delay the integrators hold their levels through pd,
# so case (c) only recovers from vmid's drop and is the quicker. With
# standby_delay at 1.5 ms only the 2 ms pd of case (c) pulls them, here to
# 100 V, and case (c) is the slower.
case wake_up_worst_first wake_up {standby_delay 1} {
    {wake_up_us 205 230} {wake_a_us 205 230} {wake_c_us 40 150}
}
case wake_up_worst_last wake_up {standby_delay 1.5m standby_level 100} {
    {wake_c_us 240 265} {wake_up_us 240 265} {wake_a_us 205 230}
}
# In pd the stand-in's divider stops, so vmid falls to 0 V, and both
# integrators are pulled to standby_level, which sets out.
case wake_up_drift wake_up {standby_level 0.5} {
    {out_in_pd_mv 495 505} {vmid_in_pd_mv -1 1} {difference_in_pd_mv 495 505}
}
case wake_up_dead_channel wake_up {ota_transconductance 1e-12} {{absent wake_up_us}}
case wake_up_gain_off wake_up {gain_arm 40} {{absent wake_up_us}}
