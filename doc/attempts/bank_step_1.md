# Bank step, attempt 1

Unit capacitor 10.55 um square (sky130_fd_pr__cap_mim_m3_1), binary 1 to 32
units per pin, with a varactor fixed load on each pin
(sky130_fd_pr__cap_var_lvt), chosen because it does not follow the MIM corner.

Run: the `bank` bench at the five corners on a block harness with a stand-in
for the core, before the macro was assembled.

Figure: largest step 0.143 pF at ss_cold and 0.124 pF at tt, against at most
0.12 pF. Code 0 read 5.58 pF at ss_cold and code 63 13.33 pF at ff_hot.

Why it missed: the span needs 63 steps of at least 0.095 pF at the cap-low
corners, and the MIM spread between the cap corners (ratio about 1.26 on the
effective load) makes those steps 0.12 pF or more at the cap-high corners, so
the largest binary step exceeds 0.12 pF there. The varactor model was then
found to void every run of the macro ("out of range for cosh" at the operating
point), so the fixed load became MIM.
