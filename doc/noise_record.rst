Noise record
============

This note and its plot are written by scripts/noise_record.tcl (``make noise-record``).

The record shows the channel's input noise from 0.1 to 10 Hz as a signal in
time, as the ADC's samples would carry it. It is an estimate from the model's
.noise, not a noise simulation in time. The Verilog-A model's noise sources act
only in .noise, so its devices are silent in a transient, and ngspice's own
transient noise cannot be seeded.

How the record is made
----------------------

- We run .noise of the fitted model through the noiseless bridge (inputs at the
  0.5 V common mode, out into 10 pF) on a linear grid of 0.01 Hz from 0.1 to 10 Hz,
  with the model's network noise on.
- The input-referred density gives 991 tones, one a grid point, each with the
  power of its share of the band and a phase from Tcl's rand() after srand(11).
- The sum of the tones is sampled every 5 ms into a PWL source in series with
  inp, and the model is run in a transient with it.
- The output record's rms over its length, mean removed, is referred to the
  input through the model's gain and compared with the integrated .noise
  figure. The script fails on a difference over 10 %, and this note is
  then left as it was.

The bridge fixture ramps the supply at the start of every transient, so the
source holds its first value for 0.1 s and the record starts after that.
The tones fit whole periods of the record, so its rms is set by their
amplitudes and the seed changes only the waveform. The comparison therefore
checks the source, the model's gain over the band and the measurement, not the
spread of a random record.

Result
------

All figures come from the model, corner tt, run by ``make noise-record``. The
model is fitted by the model testbench at tt
(``signoff sim signoff/tamgauge.toml model --corner tt``), with
tamgauge_ota extracted, tamgauge_bias, tamgauge_gain_network, tamgauge_midrail schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Seed
     - 11
   * - Record length
     - 100 s, 20000 samples at 5 ms
   * - Tones
     - 991, 0.1 to 10 Hz
   * - Model gain (model testbench)
     - 49.959
   * - rms from the record, input-referred (uV)
     - 1.4144
   * - rms from .noise, input-referred (uV)
     - 1.4144
   * - Difference (%)
     - +0.001
   * - rms of the source itself (uV)
     - 1.4145
   * - noise_total_uvrms of the model testbench (uV)
     - 1.4144

.. figure:: plot_noise_record.png

   Input-referred noise record of the model at tt, from ``make noise-record``
   (an estimate from the model's .noise, seed 11).
