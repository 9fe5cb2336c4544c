tamgauge model: open-loop gain and input noise of one OTA with its real load
* The model bench places the OTA, its load and the levels that stand for the
* other blocks from ota1_load.spice or ota2_load.spice ahead of this body.

* SUPPLY AND BIAS
vsupply vdd 0 dc {vdd}
xbias vdd 0 ibias_ota1 ibias_ota2 ibias_mid 0 pd_b tamgauge_bias
xmid vdd 0 ibias_mid vmid vmid 0 tamgauge_midrail
vin in 0 dc 0.5 ac 0

* TIAN'S PROBE
* A 0 V source from the output to its load and a 0 A source into the output,
* used only for the AC runs. They are the one ideal element in this testbench.
vprobe ota_drive load dc 0 ac 0
iprobe 0 ota_drive dc 0 ac 0

.control
set num_threads=1
alter vprobe acmag=1
ac dec 20 0.1 100meg
let voltage_x = v(ota_drive)
let voltage_i = i(vprobe)
let feedback = v(feedback)/v(load)
set voltage_plot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 100meg
alter iprobe acmag=0
let current_x = v(ota_drive)
let current_i = i(vprobe)

* The OTA's gain with its load is the loop gain over the feedback factor.
let vx = {$voltage_plot}.voltage_x
let vi = {$voltage_plot}.voltage_i
let loop = -1/(1 - 1/(2*(vi*current_x - vx*current_i) + vx + current_i))
let gain = loop/{$voltage_plot}.feedback
wrdata open_gain.dat gain {$voltage_plot}.feedback

* Input noise, in the default solver because KLU breaks .noise
alter vin acmag=1
noise v(load) vin dec 20 0.1 1meg
setplot previous
wrdata input_noise.dat inoise_spectrum
.endc
.end
