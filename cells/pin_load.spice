* Fixed part of the load on one crystal pin

* MIM, about 10.5 pF in 16 equal plates, bottom plate on the pin
* The kit's only capacitor that does not follow the MIM corner is the MOS
* varactor, and its model overflows (cosh out of range) in every operating
* point of the macro, which voids the run. So the fixed load is MIM too, and
* the bank is sized for the span with both parts moving together.
.subckt pin_load PIN VSS
xc0 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc1 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc2 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc3 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc4 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc5 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc6 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc7 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc8 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc9 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc10 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc11 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc12 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc13 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc14 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
xc15 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
.ends pin_load
