tamgauge noise: input noise from 0.1 to 10 Hz through a noiseless bridge
.include benches/bridge.spice
.include spice/tamgauge_channel.spice
.param bridge_noisy=0

xchannel vdd 0 inp inn out vmid 0 tamgauge_channel
.include benches/nodeset.spice
vsig inp bridge_p dc 0 ac 1

* RESISTANCE PROBES
xnetwork_probe probe_v1 probe_fb1 probe_vmid probe_fb2 probe_out 0 tamgauge_gain_network
vprobe_v1 probe_v1 0 dc 0.1
vprobe_fb1 probe_fb1 0 dc 0
vprobe_vmid probe_vmid 0 dc 0
vprobe_fb2 probe_fb2 0 dc 0
vprobe_out probe_out 0 dc 0
* The divider is read through a second mid-rail cell with its buffer
* unbiased: its supply current and its labelled tap give the two halves. The
* cell's vmid pins sit at its supply, so that the output devices' leakage
* (7 % of the divider's current at ff_hot with vmid at 0 V) stays out of it.
* It runs from vdd, because at 1 V its divider switch, a regular pfet with
* its gate at vss, nearly turns off at ss_cold.
xmid_probe probe_supply 0 0 probe_buffer probe_buffer 0 tamgauge_midrail
vprobe_supply probe_supply 0 dc {vdd}
vprobe_buffer probe_buffer 0 dc {vdd}

* The OTAs' well strings are read in the circuit, from the drop that a
* current drawn out of each well adds. Only junction leakage flows there.
iprobe_well1 xchannel.xota1.well 0 dc 0
iprobe_well2 xchannel.xota2.well 0 dc 0

* BODY NOISE OF RES_XHIGH_PO
* The body of res_xhigh_po is a behavioural resistor, so ngspice leaves it
* silent (its heads are plain and noisy). Each arm of the network and each
* half of the divider gets a plain resistor of its probed value, which makes
* the noise, and a VCCS of minus its conductance, so DC and AC are unchanged.
* They reach the channel's inner nets by their flattened names
* (xchannel.fb1). The OTAs' well filters are res_xhigh_po too, and each
* string gets the same from vdd to its well. The model testbench drops every
* line that names rnoise_ or gcancel_.
rnoise_r1 vmid xchannel.fb1 1g
gcancel_r1 vmid xchannel.fb1 vmid xchannel.fb1 -1n
rnoise_r2 xchannel.fb1 xchannel.v1 1g
gcancel_r2 xchannel.fb1 xchannel.v1 xchannel.fb1 xchannel.v1 -1n
rnoise_r3 xchannel.v1 xchannel.fb2 1g
gcancel_r3 xchannel.v1 xchannel.fb2 xchannel.v1 xchannel.fb2 -1n
rnoise_r4 xchannel.fb2 out 1g
gcancel_r4 xchannel.fb2 out xchannel.fb2 out -1n
rnoise_upper vdd xchannel.xmid.tap 1g
gcancel_upper vdd xchannel.xmid.tap vdd xchannel.xmid.tap -1n
rnoise_lower xchannel.xmid.tap 0 1g
gcancel_lower xchannel.xmid.tap 0 xchannel.xmid.tap 0 -1n
rnoise_well1 vdd xchannel.xota1.well 1g
gcancel_well1 vdd xchannel.xota1.well vdd xchannel.xota1.well -1n
rnoise_well2 vdd xchannel.xota2.well 1g
gcancel_well2 vdd xchannel.xota2.well vdd xchannel.xota2.well -1n

.control
set num_threads=1

* ARM RESISTANCES
op
let r2 = 0.1/abs(i(vprobe_fb1))
let r3 = 0.1/abs(i(vprobe_fb2))
let divider_current = abs(i(vprobe_supply))
let upper = (v(probe_supply) - v(xmid_probe.tap))/divider_current
let lower = v(xmid_probe.tap)/divider_current
set r2 = "$&r2"
set r3 = "$&r3"
set upper = "$&upper"
set lower = "$&lower"
alter vprobe_v1 dc=0
alter vprobe_vmid dc=0.1
alter vprobe_out dc=0.1
op
let r1 = 0.1/abs(i(vprobe_fb1))
let r4 = 0.1/abs(i(vprobe_fb2))
let well1_rest = v(xchannel.xota1.well)
let well2_rest = v(xchannel.xota2.well)
set well1_rest = "$&well1_rest"
set well2_rest = "$&well2_rest"
set r1 = "$&r1"
set r4 = "$&r4"
alter vprobe_v1 dc=0.1
alter vprobe_vmid dc=0
alter vprobe_out dc=0

* WELL STRINGS
alter iprobe_well1 dc=1n
alter iprobe_well2 dc=1n
op
let well1 = ($well1_rest - v(xchannel.xota1.well))/1n
let well2 = ($well2_rest - v(xchannel.xota2.well))/1n
set well1 = "$&well1"
set well2 = "$&well2"
alter iprobe_well1 dc=0
alter iprobe_well2 dc=0

* An open or shorted probe reads outside 1 kOhm to 10 GOhm.
foreach name $r1 $r2 $r3 $r4 $upper $lower $well1 $well2
  if ($name < 1k) | ($name > 10g)
    echo "noise: a probe reads $name Ohm"
    quit 1
  end
end

* NOISE RESISTORS
* The probes read each arm at its 25 C value, because the kit's model drops
* res_xhigh_po's temperature coefficient, so the term is high when hot and
* about 8 % low at -40 C. The heads are inside the probed value as well,
* about 0.02 % of an arm.
alter rnoise_r1 = $r1
alter rnoise_r2 = $r2
alter rnoise_r3 = $r3
alter rnoise_r4 = $r4
alter rnoise_upper = $upper
alter rnoise_lower = $lower
alter rnoise_well1 = $well1
alter rnoise_well2 = $well2
alter gcancel_r1 gain = -1/$r1
alter gcancel_r2 gain = -1/$r2
alter gcancel_r3 gain = -1/$r3
alter gcancel_r4 gain = -1/$r4
alter gcancel_upper gain = -1/$upper
alter gcancel_lower gain = -1/$lower
alter gcancel_well1 gain = -1/$well1
alter gcancel_well2 gain = -1/$well2

* BAND FROM 0.1 TO 10 HZ
* The last argument of noise keeps each device's share, which the post
* script groups from noise_band.txt. It also fails the run when one of the
* added resistors adds nothing at the input.
noise v(out) vsig dec 20 0.1 10 1
set total = "$&inoise_total"
print all > noise_band.txt

* WHITE FLOOR AT 1 KHZ
* A single point leaves the spectrum as the current plot.
noise v(out) vsig lin 1 1k 1k 1
set floor = "$&inoise_spectrum"
print all > noise_white.txt

* WHOLE BAND ON OUT - VMID
* What one ADC sample sees without a filter, from 0.1 Hz to far beyond the
* channel's bandwidth. The divider's noise reaches out and vmid alike, so it
* drops out here.
noise v(out, vmid) vsig dec 20 0.1 100meg
set output_total = "$&onoise_total"

* NETWORK BY HAND
* With ideal OTAs and G = 1 + R4/R3, the network's term comes to about
* R2 + R3 of noise resistance and the divider's Thevenin noise reaches out
* with a gain of one. The post script holds the in-circuit terms to these.
let r1 = $r1
let r2 = $r2
let r3 = $r3
let r4 = $r4
let upper = $upper
let lower = $lower
let four_kt = 4*1.380649e-23*(273.15 + $temp)
let band = 10 - 0.1
let gain = 1 + r4/r3
let network_resistance = ((r4/r3)^2*r2^2*(1/r1 + 1/r2) + r4^2*(1/r3 + 1/r4))/gain^2
let network = sqrt(four_kt*network_resistance*band)
let divider = sqrt(four_kt*upper*lower/(upper + lower)*band)/gain

let vn_uvrms = $total*1e6
let white_nv = $floor*1e9
let output_mvrms = $output_total*1e3
let network_hand_uvrms = network*1e6
let divider_hand_uvrms = divider*1e6
let r1_mohm = r1/1e6
let r2_mohm = r2/1e6
let r3_mohm = r3/1e6
let r4_mohm = r4/1e6
let divider_mohm = (upper + lower)/1e6
let well1_mohm = $well1/1e6
let well2_mohm = $well2/1e6
echo "vn_uvrms = $&vn_uvrms"
echo "white_floor_input_nv = $&white_nv"
echo "output_noise_out_vmid_mvrms = $&output_mvrms"
echo "vn_network_by_hand_uvrms = $&network_hand_uvrms"
echo "vn_divider_by_hand_uvrms = $&divider_hand_uvrms"
echo "network_gain = $&gain"
echo "r1_mohm = $&r1_mohm"
echo "r2_mohm = $&r2_mohm"
echo "r3_mohm = $&r3_mohm"
echo "r4_mohm = $&r4_mohm"
echo "divider_mohm = $&divider_mohm"
echo "well1_mohm = $&well1_mohm"
echo "well2_mohm = $&well2_mohm"
.endc
.end
