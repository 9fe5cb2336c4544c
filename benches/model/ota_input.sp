tamgauge model: input capacitance of the OTA at its inverting input
* Both inputs sit at 0.5 V and only inn is driven. The open loop leaves the
* second stage where its offset puts it, which the inverting input does not
* see, because its gate faces the tail and the load's diode.
vsupply vdd 0 dc {vdd}
xbias vdd 0 ibias_ota1 ibias_ota2 ibias_mid 0 pd_b tamgauge_bias
xmid vdd 0 ibias_mid vmid vmid 0 tamgauge_midrail
vplus plus 0 dc 0.5
vminus minus 0 dc 0.5 ac 1
xota vdd 0 plus minus out ibias_ota1 0 pd_b tamgauge_ota
cload out 0 10p

.control
set num_threads=1
ac lin 1 10k 10k
let admittance = -i(vminus)
wrdata input_admittance.dat admittance
.endc
.end
