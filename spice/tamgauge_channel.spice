.subckt tamgauge_channel vdd vss inp inn out vmid pd
* pd is a CMOS input, high for power-down. The bias block makes pd_b.
xbias vdd vss ibias_ota1 ibias_ota2 ibias_mid pd pd_b tamgauge_bias
* vmid_sense is the buffer's inverting input, closed on vmid here
xmid vdd vss ibias_mid vmid vmid pd tamgauge_midrail

* OTA1 follows inn, OTA2 takes inp
xota1 vdd vss inn fb1 v1 ibias_ota1 pd pd_b tamgauge_ota
xota2 vdd vss inp fb2 out ibias_ota2 pd pd_b tamgauge_ota

xnet v1 fb1 vmid fb2 out vss tamgauge_gain_network
.ends tamgauge_channel
