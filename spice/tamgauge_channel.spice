.subckt tamgauge_channel vdd vss inp inn out vmid
xbias vdd vss ibias_ota1 ibias_ota2 ibias_mid tamgauge_bias
* vmid_sense is the buffer's inverting input, closed on vmid here
xmid vdd vss ibias_mid vmid vmid tamgauge_midrail

* OTA1 follows inn, OTA2 takes inp
xota1 vdd vss inn fb1 v1 ibias_ota1 tamgauge_ota
xota2 vdd vss inp fb2 out ibias_ota2 tamgauge_ota

xnet v1 fb1 vmid fb2 out vss tamgauge_gain_network
.ends tamgauge_channel
