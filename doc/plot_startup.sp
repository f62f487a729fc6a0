Aarxo start-up of XI from a supply ramp, scaled crystal

* The osc bench's circuit at code 32 without its compliance replica, saving
* XI only. The supply and IREF ramp over 1 us.
* Source stepping alone finds this circuit's operating point. Gmin stepping
* fails first at most corners and takes about ten times as long.
.option gminsteps=0

.param esr=80
.param cm=0.4p c0x=2p
.param fs={24e6/sqrt(1 + cm/(c0x + 10p))}
.param lm={1/(39.4784176*fs*fs*cm)}
.param tramp=1u

vdd VDD 0 pwl(0 0 {tramp} {vdd})
vddb VDDB 0 pwl(0 0 {tramp} {vdd})

* Reference current with its source impedance, ramped with the supply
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

xdut VDD 0 XI XO IREF B0 B1 B2 B3 B4 B5 CLK aarxo

* Crystal
lx XI xm {lm}
cx xm xr {cm}
rx xr XO {esr}
c0 XI XO {c0x}

* Clock load, four inverter inputs and wire
xclk0 CLK 0 0 VDDB VDDB clkn0 sky130_fd_sc_hd__inv_2
xclk1 CLK 0 0 VDDB VDDB clkn1 sky130_fd_sc_hd__inv_2
xclk2 CLK 0 0 VDDB VDDB clkn2 sky130_fd_sc_hd__inv_2
xclk3 CLK 0 0 VDDB VDDB clkn3 sky130_fd_sc_hd__inv_2
cclk CLK 0 20f

.include ../cells/aarxo.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xi)
tran 0.5n 25u 0 0.5n
linearize v(xi)
wrdata plot_startup.txt v(xi)
.endc

.end
