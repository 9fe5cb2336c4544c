* OTA2 AT A NOISE GAIN OF 50
* R4 back to the inverting input and R3 to the level that stands for OTA1's
* output, where 0.5 V at fb1 puts it, with the ADC's 10 pF on the output.
xota vdd 0 in feedback ota_drive ibias_ota2 0 pd_b tamgauge_ota
vfirst v1 0 dc {(25 - vdd/2)/49}
xnetwork v1 fb1 vmid feedback load 0 tamgauge_gain_network
cadc load 0 10p
.nodeset v(feedback)=0.5 v(load)={vdd/2} v(vmid)={vdd/2} v(fb1)=0.5
