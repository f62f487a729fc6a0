* The two loops of loops_netlist.spice as Magic extracts them: flat, renumbered,
* split into fingers, with wiring capacitance, a shorted dummy, and the gate net
* of loop b flattened from x1/gb

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
g1 d s g s {gmu*w}
c1 g s 10f
.ends

.subckt two_loops
X0 ba ga 0 0 sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=0.5 l=1
X1 ca ba 0 0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 ga ca 0 0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X3 bb x1_gb 0 0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 ba ga 0 0 sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=0.5 l=1
X5 cb bb 0 0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X6 x1_gb cb 0 0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X7 cb bb 0 0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X8 0 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
R0 ba 0 10k
R1 ca 0 10k
R2 ga 0 1k
R3 bb 0 10k
R4 cb 0 10k
R5 x1_gb 0 1k
C0 ba 0 15.99p
C1 ca 0 70f
C2 bb 0 15.99p
C3 cb 0 70f
Cw0 ga 0 1e-18
Cw1 ga x1_gb 1e-18
.ends
