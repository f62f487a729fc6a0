Aarxo without its load banks: the fixed network between XI and XO at a held detector level

* model_params.py adds the .param line, the control section and, for the
* regulated point, a .nodeset of the latch. The blocks
* are wired as in cells/aarxo.spice, with the two banks left out and a sense
* source at the mirror output. The amplitude loop is opened at the detector
* output, as in the bank bench.

vdd VDD 0 {vdd}

* Reference current with its source impedance
iref 0 IREF dc 10u
rref IREF 0 10Meg
cref IREF 0 1p

xbias VDD 0 IREF bypass nb vbd bias_ref
xdet VDD 0 XI vbd nb run bypass vdet vset amp_detector
xreg VDD 0 vdet vset nb iin reg bypass run amp_regulator
xmir VDD 0 iin iout nb fvf_mirror
vsense iout XO 0

xcore XI XO 0 xo_core
xloadxi XI 0 pin_load
xloadxo XO 0 pin_load
xsq VDD 0 XI CLK squarer

* Clock load, four inverter inputs and wire
xclk0 CLK 0 0 VDD VDD clkn0 sky130_fd_sc_hd__inv_2
xclk1 CLK 0 0 VDD VDD clkn1 sky130_fd_sc_hd__inv_2
xclk2 CLK 0 0 VDD VDD clkn2 sky130_fd_sc_hd__inv_2
xclk3 CLK 0 0 VDD VDD clkn3 sky130_fd_sc_hd__inv_2
cclk CLK 0 20f

* Wire estimates of the top level
cwxi XI 0 30f
cwxo XO 0 30f
cwnb nb 0 25f
cwiin iin 0 25f
cwvdet vdet 0 10f
cwvset vset 0 10f

* Detector output held
vdet vdet 0 dc {vdet_held}

* Test currents into each pin, switched on in turn by the control section
ixi 0 XI dc 0 ac 0
ixo 0 XO dc 0 ac 0

* Core alone at the regulated current, driven the same way
xcopy XIC XOC 0 xo_core
icopy 0 XOC dc {icopy}
icxi 0 XIC dc 0 ac 0
icxo 0 XOC dc 0 ac 0
