* 6-bit binary load bank for one crystal pin

* Off-plate bias string, four 200 kOhm strips of minimum width
* The strips are kept separate because the kit lumps a resistor's substrate
* capacitance at its two ends, and one long strip would put 40 fF per MOhm on
* the plate. Any poly string still loads an off plate with about 1.5 uS, so
* we use one string per bit and never one per unit.
.subckt load_bank_string A B VSS
xr1 A n1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xr2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xr3 n2 n3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xr4 n3 B VSS sky130_fd_pr__res_high_po w=0.35 l=200
.ends load_bank_string

.subckt load_bank PIN VDD VSS B0 B1 B2 B3 B4 B5

* Plate bias divider
* MID sits at VDD/2 with every bit off and droops to VDD/4 with every bit on,
* which keeps an off plate between 0 and VDD for 0.9 Vpp on the pin.
xdivtop VDD MID VSS load_bank_string
xdivbot MID VSS VSS load_bank_string

* Each bit is 2^k units of about 0.30 pF (MIM top plate on the switch side),
* sized so that 63 steps reach 13 pF of effective load at the ff corners,
* where the MIM is low, the fixed load follows it and the core's highest
* current takes about 0.7 pF off the load. Its switch has
* 2^(k+1) fingers of 2 um, about 190 Ohm per unit at tt, so that every bit
* has the same RC and the drain area follows the weight. Each plate is
* held at MID through 2.4 MOhm.

* Bit 0
xc0_0 P0 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xm0 P0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xb0a MID P0a VSS load_bank_string
xb0b P0a P0b VSS load_bank_string
xb0c P0b P0 VSS load_bank_string

* Bit 1
xc1_0 P1 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc1_1 P1 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xm1 P1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xb1a MID P1a VSS load_bank_string
xb1b P1a P1b VSS load_bank_string
xb1c P1b P1 VSS load_bank_string

* Bit 2
xc2_0 P2 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc2_1 P2 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc2_2 P2 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc2_3 P2 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xm2 P2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xb2a MID P2a VSS load_bank_string
xb2b P2a P2b VSS load_bank_string
xb2c P2b P2 VSS load_bank_string

* Bit 3
xc3_0 P3 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc3_1 P3 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc3_2 P3 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc3_3 P3 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc3_4 P3 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc3_5 P3 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc3_6 P3 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc3_7 P3 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xm3 P3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xb3a MID P3a VSS load_bank_string
xb3b P3a P3b VSS load_bank_string
xb3c P3b P3 VSS load_bank_string

* Bit 4
xc4_0 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_1 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_2 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_3 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_4 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_5 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_6 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_7 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_8 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_9 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_10 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_11 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_12 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_13 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_14 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc4_15 P4 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xm4 P4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xb4a MID P4a VSS load_bank_string
xb4b P4a P4b VSS load_bank_string
xb4c P4b P4 VSS load_bank_string

* Bit 5
xc5_0 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_1 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_2 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_3 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_4 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_5 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_6 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_7 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_8 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_9 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_10 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_11 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_12 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_13 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_14 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_15 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_16 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_17 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_18 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_19 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_20 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_21 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_22 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_23 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_24 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_25 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_26 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_27 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_28 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_29 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_30 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xc5_31 P5 PIN sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xm5 P5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14
xb5a MID P5a VSS load_bank_string
xb5b P5a P5b VSS load_bank_string
xb5c P5b P5 VSS load_bank_string

.ends load_bank
