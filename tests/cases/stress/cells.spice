.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
r1 d s 1meg
r2 g s 1meg
r3 b s 1meg
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
r1 d s 1meg
r2 g s 1meg
r3 b s 1meg
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 1f
.ends sky130_fd_pr__cap_mim_m3_1

.subckt case_inner A G Y B S W VSS
xn Y A VSS B sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp Y G S W sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends case_inner

.subckt case_top A G Y B S W LX VSS
xi A G Y B S W VSS case_inner
xc LX A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends case_top
