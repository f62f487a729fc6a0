Aarxo regulator and mirror, VDET to core current, small signal over the regulated range

* Operating points by source stepping, else by a 20 ms transient from rest
* Gmin stepping fails first at most corners and takes about ten times as
* long, so it is skipped. ngspice's transient fallback runs only 10 us by
* default and keeps whatever the slow nodes have reached by then (REG's
* delay line, the NB and VSET filters), and single points of the supply and
* noise benches landed on those unsettled levels. 20 ms is many times the
* slowest filter, VSET's 1.2 ms.

* amp_loop.py reads amp_loop_reg_dc.txt and amp_loop_reg_ac_N.txt. The loop
* is opened only by vshift, a noiseless DC source between the detector's VDET
* and the regulator's input, and the mirror drives the regulated XO level.
.param xo_level=0.45

vdd VDD 0 {vdd}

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

* Loop opened by a DC level shift, with the small-signal input on it
vshift vdet vdet_out dc 0 ac 1
vxi xi 0 dc {xo_level}

* Output held at the regulated XO level
vxo xo 0 {xo_level}
vsense iout xo 0

* regulated state of the latch: REG and RUN high, bypasses open
.nodeset v(reg)={vdd} v(bypass)=0

.control
set num_threads=1
optran 1 0 1 10u 20m 0
set wr_singlescale
set wr_vecnames

* Shift against core current
dc vshift -0.5 0.3 0.004
let iout = i(vsense)
wrdata amp_loop_reg_dc.txt iout

* Response at currents over the regulated range
* The top point stays at 400 uA: every corner regulates below about 320 uA,
* and above about 420 uA the VSET side of the 120 uA tail carries less than
* the set comparator's trip, where the latch is no longer the only DC state.
meas dc shift_1 when iout=30u cross=1
meas dc shift_2 when iout=40u cross=1
meas dc shift_3 when iout=60u cross=1
meas dc shift_4 when iout=90u cross=1
meas dc shift_5 when iout=135u cross=1
meas dc shift_6 when iout=200u cross=1
meas dc shift_7 when iout=300u cross=1
meas dc shift_8 when iout=400u cross=1
set shifts = ( $&shift_1 $&shift_2 $&shift_3 $&shift_4 $&shift_5 $&shift_6 $&shift_7 $&shift_8 )
set point = 0
foreach shift $shifts
  let point = $point + 1
  set point = $&point
  alter vshift dc = $shift
  op
  let regulated = v(reg) gt 0.5*v(vdd) and v(bypass) lt 0.5*v(vdd) and v(run) gt 0.5*v(vdd)
  if regulated = 0
    echo "error: the latch is not in its regulated state at shift $shift"
    quit 1
  end
  let iout_dc = i(vsense)
  let vdet_dc = v(vdet)
  echo "reg_point $point vdet $&vdet_dc iout $&iout_dc"
  ac dec 20 1 100Meg
  let gain = i(vsense)
  wrdata amp_loop_reg_ac_$point gain
end
.endc

.end
