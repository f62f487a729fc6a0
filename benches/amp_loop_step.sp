Aarxo amplitude loop, set-point step in the scaled-crystal oscillator

* A cross-check of amp_loop, run by hand and not in the sign-off. The macro
* is wired as in aarxo.spice, except that a source between the detector's
* VDET and the regulator's input steps by vstep at tstep, which moves the
* set point by the same amount. The XI envelope's overshoot and rise time are
* compared with the closed loop that amp_loop composes.
.param esr=80
.param cm=0.4p c0x=2p
.param fs={24e6/sqrt(1 + cm/(c0x + 10p))}
.param lm={1/(39.4784176*fs*fs*cm)}
.param tramp=1u tstep=45u vstep=-20m

vdd VDD 0 pwl(0 0 {tramp} {vdd})
vddb VDDB 0 pwl(0 0 {tramp} {vdd})

* Reference current with its source impedance
iref 0 IREF dc 10u pwl(0 0 {tramp} 10u)
rref IREF 0 10Meg
cref IREF 0 1p

* Code 32
xbuf0 VSSB 0 0 VDDB VDDB B0 sky130_fd_sc_hd__buf_2
xbuf1 VSSB 0 0 VDDB VDDB B1 sky130_fd_sc_hd__buf_2
xbuf2 VSSB 0 0 VDDB VDDB B2 sky130_fd_sc_hd__buf_2
xbuf3 VSSB 0 0 VDDB VDDB B3 sky130_fd_sc_hd__buf_2
xbuf4 VSSB 0 0 VDDB VDDB B4 sky130_fd_sc_hd__buf_2
xbuf5 VDDB 0 0 VDDB VDDB B5 sky130_fd_sc_hd__buf_2
vssb VSSB 0 0

* Macro, as in aarxo.spice, with the set-point step at VDET
xbias VDD 0 IREF bypass nb vbd bias_ref
xdet VDD 0 XI vbd nb run bypass vdet_out vset amp_detector
vsetpoint vdet vdet_out pwl(0 0 {tstep} 0 {tstep + 10n} {vstep})
xreg VDD 0 vdet vset nb iin reg bypass run amp_regulator
xmir VDD 0 iin XO nb fvf_mirror
xcore XI XO 0 xo_core
xbankxi XI VDD 0 B0 B1 B2 B3 B4 B5 load_bank
xbankxo XO VDD 0 B0 B1 B2 B3 B4 B5 load_bank
xloadxi XI 0 pin_load
xloadxo XO 0 pin_load
xsq VDD 0 XI CLK squarer
cwxi XI 0 30f
cwxo XO 0 30f
cwnb nb 0 25f
cwiin iin 0 25f
cwvdet vdet 0 10f
cwvset vset 0 10f

* Crystal
lx XI xm {lm}
cx xm xr {cm}
rx xr XO {esr}
c0 XI XO {c0x}

* Clock load
xclk0 CLK 0 0 VDDB VDDB clkn0 sky130_fd_sc_hd__inv_2
xclk1 CLK 0 0 VDDB VDDB clkn1 sky130_fd_sc_hd__inv_2
xclk2 CLK 0 0 VDDB VDDB clkn2 sky130_fd_sc_hd__inv_2
xclk3 CLK 0 0 VDDB VDDB clkn3 sky130_fd_sc_hd__inv_2
cclk CLK 0 20f

.control
set num_threads=1
save v(xi) v(vdet) v(vset) v(reg)
tran 0.5n 60u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata amp_loop_step.txt v(xi) v(vdet)
meas tran swing_before pp v(xi) from=43u to=45u
meas tran swing_after pp v(xi) from=58u to=60u
.endc

.end
