tamgauge model: level, output resistance and noise of the mid-rail reference
vsupply vdd 0 dc {vdd}
xbias vdd 0 ibias_ota1 ibias_ota2 ibias_mid tamgauge_bias
xmid vdd 0 ibias_mid vmid tamgauge_midrail
iload 0 vmid dc 0 ac 1

.control
set num_threads=1
op
let ratio = v(vmid)/v(vdd)
echo "mid_ratio = $&ratio"
ac lin 1 1 1
let resistance = mag(v(vmid))
echo "r_mid = $&resistance"
noise v(vmid) iload dec 20 0.1 10
let density = onoise_total^2/(10 - 0.1)
echo "white_mid = $&density"
.endc
.end
