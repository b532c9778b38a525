device stress case: a drain 2.1 V above its source, a body 0.35 V above its source
vdd vdd 0 1.8
va a 0 0.5
vg g 0 0.5
vy y 0 2.1
vb b 0 0.35
vs s 0 1.8
vw w 0 1.8
vlx lx 0 -0.4
xdut a g y b s w lx 0 case_top
.tran 10p 100p
.control
run
.endc
.include stress.ctl
.end
