Aarxo core under a forced 24 MHz current, for its large-signal negative resistance

* amp_loop.py writes the .param line of ibias, the two drive levels and the
* times, and reads amp_loop_rn.txt. The crystal's motional arm is replaced by
* a sinusoidal current between XI and XO; its shunt capacitance stays. The
* core takes its current from the mirror, fed with ibias/5 at its input.

vdd VDD 0 {vdd}

* Reference current with its source impedance
iref 0 IREF dc 10u
rref IREF 0 10Meg
cref IREF 0 1p
xbias VDD 0 IREF bypass nb vbd bias_ref
* regulated state: filters in, bypass open
vbyp bypass 0 0

iin iin 0 dc {ibias/5}
xmir VDD 0 iin xom nb fvf_mirror
vsense xom XO 0

* Core and pin loads at code 32
xcore XI XO 0 xo_core
vb5 b5 0 {vdd}
vb0 b0 0 0
xbankxi XI VDD 0 b0 b0 b0 b0 b0 b5 load_bank
xbankxo XO VDD 0 b0 b0 b0 b0 b0 b5 load_bank
xloadxi XI 0 pin_load
xloadxo XO 0 pin_load
cwxi XI 0 30f
cwxo XO 0 30f
c0 XI XO 2p

* Drive: idrive1 until tstep, then idrive2, switched at a zero crossing
bdrive XO XI i = (time < tstep ? idrive1 : idrive2) * sin(6.283185307179586*fdrive*time)

.control
set num_threads=1
save v(xi) v(xo) i(vsense)
tran 0.4n {tstop} 0 0.4n
set wr_singlescale
set wr_vecnames
wrdata amp_loop_rn.txt v(xi) v(xo) i(vsense)
.endc

.end
