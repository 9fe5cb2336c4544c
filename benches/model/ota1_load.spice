* OTA1 AS A FOLLOWER
* R1 from the mid-rail buffer, R2 with Cf, and R3 into the 0.5 V level that
* stands for OTA2's virtual ground. R4 sits between two fixed levels.
xota vdd 0 in feedback ota_drive ibias_ota1 0 pd_b tamgauge_ota
vground fb2 0 dc 0.5
vfar out 0 dc {vdd/2}
xnetwork load feedback vmid fb2 out 0 tamgauge_gain_network
.nodeset v(feedback)=0.5 v(load)=0.49 v(vmid)={vdd/2}
