device stress case: a PMOS gate 2.2 V above its well, its drain and source 0.3 V above it
vdd vdd 0 1.8
va a 0 0
vg g 0 2.4
vy y 0 0.5
vb b 0 0
vs s 0 0.5
vw w 0 0.2
vlx lx 0 2.3
xdut a g y b s w lx 0 case_top
.tran 10p 100p
.control
run
.endc
.include stress.ctl
.end
