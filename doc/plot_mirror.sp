Aarxo core current against supply ripple and its noise spectrum, regulated point

* Reference, bias, detector, regulator and mirror, as benches/mirror_noise.sp
* wires them, with the mirror output and XI at the regulated XO level. A
* noiseless B source drives the regulator's VDET input from the detector's
* output plus a DC shift (sel = 0), which opens the amplitude loop as
* mirror_noise does, or from VSET plus the shift (sel = 1), which holds the
* regulator's control as mirror_supply does. The shift sets the core current
* to 210 uA, the typical corner's regulated current with ESR 80 Ohm.
* Source stepping alone finds this circuit's operating point. Gmin stepping
* fails first at most corners and takes about ten times as long.
.option gminsteps=0

.param xo_level=0.4

vdd VDD 0 dc {vdd} ac 1

* Reference current with its source impedance
iref 0 IREF dc 10u
rref IREF 0 10Meg
cref IREF 0 1p

xbias VDD 0 IREF bypass nb vbd bias_ref
xdet VDD 0 xi vbd nb run bypass vdet_out vset amp_detector
xreg VDD 0 vdet vset nb iin reg bypass run amp_regulator
xmir VDD 0 iin iout nb fvf_mirror
cwvdet vdet 0 10f
cwvset vset 0 10f
cwnb nb 0 25f
cwiin iin 0 25f

* VDET = detector output + shift, or VSET + shift
vshift shift 0 dc 0
vsel sel 0 dc 0
bvdet vdet 0 v = v(vdet_out) + v(sel)*(v(vset) - v(vdet_out)) + v(shift)

* XI at its DC level, no swing
vxi xi 0 dc {xo_level}

* Output held at the regulated XO level; hsense gives 1 V per A, noiselessly
vxo xo 0 {xo_level}
vsense iout xo 0
hsense sense 0 vsense 1

* regulated state of the latch: REG and RUN high, bypasses open
.nodeset v(reg)={vdd} v(bypass)=0 v(xreg.q)={vdd} v(xreg.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Core current per volt of supply ripple, loop opened, then control held
foreach mode 0 1
  alter vsel dc = $mode
  dc vshift -0.6 0.6 0.01
  let iout_ua = 1e6*i(vsense)
  meas dc shift_210 when iout_ua=210 cross=1
  alter vshift dc = $&shift_210
  op
  let regulated = v(reg) gt 0.5*v(vdd) and v(bypass) lt 0.5*v(vdd) and v(run) gt 0.5*v(vdd)
  if regulated = 0
    echo "error: the latch is not in its regulated state"
    quit 1
  end
  let core_ua = 1e6*i(vsense)
  if abs(core_ua/210 - 1) > 0.05
    echo "error: the core current is $&core_ua uA, not 210 uA"
    quit 1
  end
  echo "core_ua = $&core_ua"
  ac dec 10 1k 10Meg
  let ripple_ua_per_v = 1e6*mag(i(vsense))
  if $mode = 0
    wrdata plot_supply_loop.txt ripple_ua_per_v
  else
    wrdata plot_supply_held.txt ripple_ua_per_v
  end
end

* Core current noise, loop opened
alter vsel dc = 0
dc vshift -0.6 0.6 0.01
let iout_ua = 1e6*i(vsense)
meas dc shift_210 when iout_ua=210 cross=1
alter vshift dc = $&shift_210
op
* the spectrum is the plot before the integrated noise
noise v(sense) vdd dec 10 1k 10Meg
setplot previous
let noise_pa = 1e12*onoise_spectrum
wrdata plot_noise.txt noise_pa
.endc

.end
