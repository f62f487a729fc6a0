* two-finger device, one finger drawn the other way round, a dummy and a cap
.subckt pair VDD VSS A B G
X0 A G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=5 l=1
X1 VDD G A VDD sky130_fd_pr__pfet_01v8_lvt ad=2 pd=4 as=1 ps=3 w=5 l=1
X2 B G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=5 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=2 l=4
X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 A VSS 1.5f
.ends pair
