* Fixed part of the load on one crystal pin

* MIM, about 10.4 pF in 16 equal plates, bottom plate on the pin
* The plates set code 0, which must stay under 7 pF at the ss corners with
* the MIM high and the core at its lowest current.
* The kit's only capacitor that does not follow the MIM corner is the MOS
* varactor, and its model overflows (cosh out of range) in every operating
* point of the macro, which voids the run. So the fixed load is MIM too, and
* the bank is sized for the span with both parts moving together.
.subckt pin_load PIN VSS
xc0 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc1 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc2 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc3 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc4 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc5 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc6 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc7 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc8 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc9 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc10 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc11 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc12 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc13 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc14 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xc15 VSS PIN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
.ends pin_load
