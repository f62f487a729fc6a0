* Pierce core: NMOS common-source device and its bias resistor

.subckt xo_core XI XO VSS

* L=0.25 keeps gds near a fifth of gm at 1 mA, which at L=0.15 cost a
* third of the negative resistance at ff_hot; about 0.7 pF of gate
xmn XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.25 nf=30 ad=34.8 as=37.12 pd=251.5 ps=268.3
* 50 kOhm XI to XO, six segments as drawn
xrb1 XI rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=8.75
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=8.75
xrb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=8.75
xrb4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=8.75
xrb5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=8.75
xrb6 rb5 XO VSS sky130_fd_pr__res_high_po w=0.35 l=8.75

.ends xo_core
