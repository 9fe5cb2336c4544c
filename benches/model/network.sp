tamgauge model: admittances of the gain network at its operating levels
* Each port is driven in turn at 1 kHz, where the arms' body capacitance is
* still a small part of their admittance, with the OTA's input capacitance
* (c_input, from ota_input.sp) on fb1 and fb2.
vfirst v1 0 dc {(25 - vdd/2)/49} ac 0
vfeedback1 fb1 0 dc 0.5 ac 0
vmid vmid 0 dc {vdd/2} ac 0
vfeedback2 fb2 0 dc 0.5 ac 0
vout out 0 dc {vdd/2} ac 0
xnetwork v1 fb1 vmid fb2 out substrate tamgauge_gain_network

* The network's vss pin is a port of its own, so the bodies' current can be
* told from the capacitors across the arms. The OTA's input capacitance stays
* on ground and never shows in that port.
vsubstrate substrate 0 dc 0 ac 0
cinput1 fb1 0 {c_input}
cinput2 fb2 0 {c_input}

.control
set num_threads=1
foreach port vfirst vfeedback1 vmid vfeedback2 vout vsubstrate
  alter $port acmag=1
  ac lin 1 1k 1k
  alter $port acmag=0
  let into_v1 = -i(vfirst)
  let into_fb1 = -i(vfeedback1)
  let into_vmid = -i(vmid)
  let into_fb2 = -i(vfeedback2)
  let into_out = -i(vout)
  let into_vss = -i(vsubstrate)
  wrdata network_{$port}.dat into_v1 into_fb1 into_vmid into_fb2 into_out into_vss
end
.endc
.end
