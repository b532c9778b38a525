.subckt sadrim VDD VDDA VSS EN REF CODE4 CODE3 CODE2 CODE1 CODE0 RESEN CMPEN CKCAL DEC RSTN OUT LX CER
xtim EN REF REFD REFDB TAP RESEN CMPEN REFI REFIB ENDL ENI RSTN FAST S3ON S1ON S2ON FW HOLDA HOLDB STROBE CMPE CKCAL CMPOUT DEC VDD VSS timing
xdl REFI REFIB CODE4 CODE3 CODE2 CODE1 CODE0 ENDL REFD REFDB TAP VDD VSS delay_line
xs3 OUT LX CER S3ON FW VDD VSS s3_switch
xcl OUT S1ON S2ON VDD VDD VSS clamp
xpc CER ENI FAST VDDA VSS precharge
xcmp OUT HOLDA HOLDB STROBE CMPE CMPOUT VDDA VSS comparator
xres CER VSS reservoir

* WIRE ESTIMATES
* OUT runs about 150 um from the clamps and the switch to the bank pin
cwout OUT VSS 20f
cwcer CER VSS 10f
cwrefd REFD VSS 3f
cwrefdb REFDB VSS 3f
cwtap TAP VSS 3f
cwrefi REFI VSS 3f
cwrefib REFIB VSS 3f
cws3 S3ON VSS 4f
cws1 S1ON VSS 3f
cws2 S2ON VSS 3f
cwfw FW VSS 4f
cwha HOLDA VSS 4f
cwhb HOLDB VSS 4f
cwst STROBE VSS 4f
.ends sadrim
