tamgauge noise_curve: input noise density from 0.1 Hz to 1 kHz through a noiseless bridge
.include benches/bridge.spice
.include spice/tamgauge_channel.spice
.param bridge_noisy=0

xchannel vdd 0 inp inn out vmid 0 tamgauge_channel
.include benches/nodeset.spice
vsig inp bridge_p dc 0 ac 1

* RESISTANCE PROBES
* res_xhigh_po makes no thermal noise in ngspice, so the network's and the
* divider's are added from their resistances, which these copies measure.
xnetwork_probe probe_v1 probe_fb1 probe_vmid probe_fb2 probe_out 0 tamgauge_gain_network
vprobe_v1 probe_v1 0 dc 0.1
vprobe_fb1 probe_fb1 0 dc 0
vprobe_vmid probe_vmid 0 dc 0
vprobe_fb2 probe_fb2 0 dc 0
vprobe_out probe_out 0 dc 0
xmid_probe probe_supply 0 0 probe_buffer probe_buffer 0 tamgauge_midrail
vprobe_supply probe_supply 0 dc {vdd}
vprobe_buffer probe_buffer 0 dc {vdd}

.control
set num_threads=1

* ARM RESISTANCES
op
let r2 = 0.1/abs(i(vprobe_fb1))
let r3 = 0.1/abs(i(vprobe_fb2))
let divider_current = abs(i(vprobe_supply))
let divider_upper = (v(probe_supply) - v(xmid_probe.tap))/divider_current
let divider_lower = v(xmid_probe.tap)/divider_current
set r2 = "$&r2"
set r3 = "$&r3"
set divider_upper = "$&divider_upper"
set divider_lower = "$&divider_lower"
alter vprobe_v1 dc=0
alter vprobe_vmid dc=0.1
alter vprobe_out dc=0.1
op
let r1 = 0.1/abs(i(vprobe_fb1))
let r4 = 0.1/abs(i(vprobe_fb2))
set r1 = "$&r1"
set r4 = "$&r4"
alter vprobe_v1 dc=0.1
alter vprobe_vmid dc=0
alter vprobe_out dc=0

* TRANSISTOR NOISE
noise v(out) vsig dec 20 0.1 10
let transistors = inoise_total

* THERMAL NOISE ADDED BY HAND
* The same figure as the noise testbench's, from the arm resistances and the
* divider with ideal OTAs. It is integrated over the band only and is not part
* of the density below.
let r1 = $r1
let r2 = $r2
let r3 = $r3
let r4 = $r4
let divider_upper = $divider_upper
let divider_lower = $divider_lower
let four_kt = 4*1.380649e-23*(273.15 + $temp)
let band = 10 - 0.1
let gain = 1 + r4/r3
let network_resistance = ((r4/r3)^2*r2^2*(1/r1 + 1/r2) + r4^2*(1/r3 + 1/r4))/gain^2
let network = sqrt(four_kt*network_resistance*band)
let divider = sqrt(four_kt*divider_upper*divider_lower/(divider_upper + divider_lower)*band)/gain
let total = sqrt(transistors^2 + network^2 + divider^2)

let vn_uvrms = total*1e6
let transistors_uvrms = transistors*1e6
echo "vn_uvrms = $&vn_uvrms"
echo "vn_transistors_uvrms = $&transistors_uvrms"

* DENSITY
noise v(out) vsig dec 20 0.1 1k
setplot previous
let density = inoise_spectrum
let floor_nv = density[length(density) - 1]*1e9
echo "vn_1khz_nv = $&floor_nv"
set wr_singlescale
set wr_vecnames
wrdata noise_curve.dat density
.endc
.end
