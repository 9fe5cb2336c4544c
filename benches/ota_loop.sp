tamgauge ota_loop: Tian's probe at the output of one OTA in OTA1's loop

* SUPPLY AND LEVELS
vsupply vdd 0 dc {vdd}
vmid vmid 0 dc 0.9
vground ground2 0 dc 0.5
vin in 0 dc 0.5

* BIAS
* Four res_xhigh_po units from ibias to ground draw about 0.5 uA from the OTA's
* diode at tt, and follow its gate voltage over the corners.
xrb_1 ibias rb_1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb_2 rb_1 rb_2 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb_3 rb_2 rb_3 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180
xrb_4 rb_3 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=180

xota vdd 0 in fb1 ota_drive ibias tamgauge_ota

* FEEDBACK NETWORK
* OTA1's network in units of 0.5 MOhm (w = 0.69 um): R1 of 98 units from the
* 0.9 V level, R2 of two units with Cf across it, and R3 of one unit into the
* 0.5 V level that stands for OTA2's virtual ground.
xr1_1 vmid r1_1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_2 r1_1 r1_2 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_3 r1_2 r1_3 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_4 r1_3 r1_4 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_5 r1_4 r1_5 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_6 r1_5 r1_6 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_7 r1_6 r1_7 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_8 r1_7 r1_8 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_9 r1_8 r1_9 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_10 r1_9 r1_10 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_11 r1_10 r1_11 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_12 r1_11 r1_12 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_13 r1_12 r1_13 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_14 r1_13 r1_14 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_15 r1_14 r1_15 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_16 r1_15 r1_16 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_17 r1_16 r1_17 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_18 r1_17 r1_18 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_19 r1_18 r1_19 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_20 r1_19 r1_20 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_21 r1_20 r1_21 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_22 r1_21 r1_22 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_23 r1_22 r1_23 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_24 r1_23 r1_24 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_25 r1_24 r1_25 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_26 r1_25 r1_26 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_27 r1_26 r1_27 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_28 r1_27 r1_28 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_29 r1_28 r1_29 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_30 r1_29 r1_30 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_31 r1_30 r1_31 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_32 r1_31 r1_32 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_33 r1_32 r1_33 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_34 r1_33 r1_34 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_35 r1_34 r1_35 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_36 r1_35 r1_36 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_37 r1_36 r1_37 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_38 r1_37 r1_38 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_39 r1_38 r1_39 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_40 r1_39 r1_40 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_41 r1_40 r1_41 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_42 r1_41 r1_42 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_43 r1_42 r1_43 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_44 r1_43 r1_44 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_45 r1_44 r1_45 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_46 r1_45 r1_46 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_47 r1_46 r1_47 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_48 r1_47 r1_48 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_49 r1_48 r1_49 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_50 r1_49 r1_50 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_51 r1_50 r1_51 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_52 r1_51 r1_52 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_53 r1_52 r1_53 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_54 r1_53 r1_54 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_55 r1_54 r1_55 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_56 r1_55 r1_56 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_57 r1_56 r1_57 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_58 r1_57 r1_58 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_59 r1_58 r1_59 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_60 r1_59 r1_60 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_61 r1_60 r1_61 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_62 r1_61 r1_62 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_63 r1_62 r1_63 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_64 r1_63 r1_64 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_65 r1_64 r1_65 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_66 r1_65 r1_66 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_67 r1_66 r1_67 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_68 r1_67 r1_68 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_69 r1_68 r1_69 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_70 r1_69 r1_70 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_71 r1_70 r1_71 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_72 r1_71 r1_72 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_73 r1_72 r1_73 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_74 r1_73 r1_74 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_75 r1_74 r1_75 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_76 r1_75 r1_76 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_77 r1_76 r1_77 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_78 r1_77 r1_78 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_79 r1_78 r1_79 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_80 r1_79 r1_80 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_81 r1_80 r1_81 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_82 r1_81 r1_82 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_83 r1_82 r1_83 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_84 r1_83 r1_84 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_85 r1_84 r1_85 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_86 r1_85 r1_86 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_87 r1_86 r1_87 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_88 r1_87 r1_88 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_89 r1_88 r1_89 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_90 r1_89 r1_90 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_91 r1_90 r1_91 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_92 r1_91 r1_92 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_93 r1_92 r1_93 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_94 r1_93 r1_94 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_95 r1_94 r1_95 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_96 r1_95 r1_96 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_97 r1_96 r1_97 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr1_98 r1_97 fb1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr2_1 fb1 r2_1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xr2_2 r2_1 v1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
xcf fb1 v1 sky130_fd_pr__cap_mim_m3_1 w=77 l=77
xr3_1 v1 ground2 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
.nodeset v(fb1)=0.5 v(v1)=0.49

* TIAN'S PROBE
* A 0 V source from the output to its load and a 0 A source into the output,
* used only for the AC runs. They are the one ideal element in this testbench.
vprobe ota_drive v1 dc 0 ac 0
iprobe 0 ota_drive dc 0 ac 0

.control
set num_threads=1
op
let bias_ua = -i(vsupply)*1e6
let level_v1 = v(v1)
echo "idd_ua = $&bias_ua"
echo "v1_v = $&level_v1"

alter vprobe acmag=1
ac dec 40 1 100meg
let voltage_x = v(ota_drive)
let voltage_i = i(vprobe)
set voltage_plot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 100meg
let current_x = v(ota_drive)
let current_i = i(vprobe)

* Tian's loop gain from the two injections
let vx = {$voltage_plot}.voltage_x
let vi = {$voltage_plot}.voltage_i
let loop = -1/(1 - 1/(2*(vi*current_x - vx*current_i) + vx + current_i))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let crossover = 1e99
meas ac crossover when loop_db = 0 fall=1
if crossover = 1e99
  echo "ota_loop: no unity crossing"
  quit 1
end
meas ac crossing_phase find loop_phase at=crossover
let margin = 180 + crossing_phase
let crossover_khz = crossover/1e3
let dc_db = loop_db[0]
echo "pm_deg = $&margin"
echo "ugf_khz = $&crossover_khz"
echo "loop_dc_db = $&dc_db"
.endc
.end
