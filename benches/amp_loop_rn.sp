Aarxo core under a forced 24 MHz current, for its large-signal negative resistance

* amp_loop.py writes the .param line of ibias, the drive, the speed-up time
* and the run's length, and reads amp_loop_rn.txt. The motional arm is replaced by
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

* step of the core current by istep at tstep, for the dynamic runs
iin iin 0 pwl(0 {ibias/5} {tstep} {ibias/5} {tstep + 1e-8} {(ibias + istep)/5})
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

* XI's DC level falls by up to 0.3 V as the core turns class C, through the
* bias resistor, which took more than 10 us at ss_hot at 200 kOhm. A bench switch
* of 5 kOhm across that resistor brings it there in the first 3 us and then
* opens, before the measurement window; no DC current flows in it at rest.
sfast XI XO fast 0 fastswitch
.model fastswitch sw vt=0.5 vh=0.1 ron=5k roff=1e15
vfast fast 0 pwl(0 1 {tfast} 1 {tfast + 5e-8} 0)

* Drive in place of the motional arm
idrive XO XI dc 0 sin(0 {idrive} {fdrive})
* step of the drive by idstep, in phase, from a peak a quarter period after
* tstep. Started on a zero crossing, the step left idstep/(w C) on the pin
* capacitance, a kick of 8 to 17 mV on XI's DC level that no change of the
* crystal's slow envelope makes. Before its start the sine gives its offset
* plus idstep sin(90 deg), which is zero, and the pwl source cancels the
* offset after it.
idstep XO XI dc 0 sin({-idstep} {idstep} {fdrive} {tstep + 0.25/fdrive} 0 90)
idstepdc XO XI pwl(0 0 {tstep + 0.25/fdrive} 0 {tstep + 0.25/fdrive + 1e-12} {idstep})

.control
set num_threads=1
save v(xi) v(xo) i(vsense)
tran 0.4n {tstop} 0 0.4n
set wr_singlescale
set wr_vecnames
wrdata amp_loop_rn.txt v(xi) v(xo) i(vsense)
.endc

.end
