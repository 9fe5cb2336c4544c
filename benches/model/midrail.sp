tamgauge model: level, output resistance and noise of the mid-rail reference
vsupply vdd 0 dc {vdd}
xbias vdd 0 ibias_ota1 ibias_ota2 ibias_mid 0 pd_b tamgauge_bias
xmid vdd 0 ibias_mid vmid vmid 0 tamgauge_midrail
iload 0 vmid dc 0 ac 1

* DIVIDER BODY NOISE
* As in the noise testbench: res_xhigh_po's body is silent, so each half of
* the divider gets a plain resistor of its probed value and a VCCS of minus
* its conductance. The halves are read through a second mid-rail cell with
* its buffer unbiased, from its supply current and its labelled tap, with
* its vmid pins at its supply to keep the output devices' leakage out.
xmid_probe probe_supply 0 0 probe_buffer probe_buffer 0 tamgauge_midrail
vprobe_supply probe_supply 0 dc {vdd}
vprobe_buffer probe_buffer 0 dc {vdd}
rnoise_upper vdd xmid.tap 1g
gcancel_upper vdd xmid.tap vdd xmid.tap -1n
rnoise_lower xmid.tap 0 1g
gcancel_lower xmid.tap 0 xmid.tap 0 -1n

.control
set num_threads=1
op
let ratio = v(vmid)/v(vdd)
echo "mid_ratio = $&ratio"
let divider_current = abs(i(vprobe_supply))
let upper = (v(probe_supply) - v(xmid_probe.tap))/divider_current
let lower = v(xmid_probe.tap)/divider_current
set upper = "$&upper"
set lower = "$&lower"
foreach value $upper $lower
  if ($value < 1k) | ($value > 10g)
    echo "midrail: a divider probe reads $value Ohm"
    quit 1
  end
end
alter rnoise_upper = $upper
alter rnoise_lower = $lower
alter gcancel_upper gain = -1/$upper
alter gcancel_lower gain = -1/$lower

ac lin 1 1 1
let resistance = mag(v(vmid))
echo "r_mid = $&resistance"
noise v(vmid) iload dec 20 0.1 10
let density = onoise_total^2/(10 - 0.1)
echo "white_mid = $&density"
.endc
.end
