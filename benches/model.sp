Aarxo macro at a held detector level: impedance between XI and XO near 24 MHz at every code

* model.py adds the .param line, the top level's .include and the control
* section, and adds the crystal's C0 and motional arm to what it reads.

vsup VDD 0 {vdd}

* Reference current with its source impedance
iref 0 IREF dc 10u
rref IREF 0 10Meg
cref IREF 0 1p

* Code bits
vb0 in0 0 0
vb1 in1 0 0
vb2 in2 0 0
vb3 in3 0 0
vb4 in4 0 0
vb5 in5 0 0
xbuf0 in0 0 0 VDD VDD B0 sky130_fd_sc_hd__buf_2
xbuf1 in1 0 0 VDD VDD B1 sky130_fd_sc_hd__buf_2
xbuf2 in2 0 0 VDD VDD B2 sky130_fd_sc_hd__buf_2
xbuf3 in3 0 0 VDD VDD B3 sky130_fd_sc_hd__buf_2
xbuf4 in4 0 0 VDD VDD B4 sky130_fd_sc_hd__buf_2
xbuf5 in5 0 0 VDD VDD B5 sky130_fd_sc_hd__buf_2

xdut VDD 0 XI XO IREF B0 B1 B2 B3 B4 B5 CLK aarxo

* Clock load, four inverter inputs and wire
xclk0 CLK 0 0 VDD VDD clkn0 sky130_fd_sc_hd__inv_2
xclk1 CLK 0 0 VDD VDD clkn1 sky130_fd_sc_hd__inv_2
xclk2 CLK 0 0 VDD VDD clkn2 sky130_fd_sc_hd__inv_2
xclk3 CLK 0 0 VDD VDD clkn3 sky130_fd_sc_hd__inv_2
cclk CLK 0 20f

* Amplitude loop opened at the detector output, and the latch held in its
* regulated state by sources on its output inverters, which at ff_hot the
* operating point does not find by itself. The .ac runs look only at XI and
* XO near 24 MHz, where the detector's hold capacitors and the latch hold
* these nodes anyway, so the sources take away no load that those runs see.
vdet xdut.vdet 0 dc {vdet_held}
vreg xdut.reg 0 {vdd}
vbyp xdut.bypass 0 0

* 1 A test current into XI, out of XO
iac XO XI dc 0 ac 1

.end
