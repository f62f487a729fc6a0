Aarxo mirror output noise at 100 kHz over the regulated range, detector in circuit

* Operating points by source stepping, else by a 20 ms transient from rest
* Gmin stepping fails first at most corners and takes about ten times as
* long, so it is skipped. ngspice's transient fallback runs only 10 us by
* default and keeps whatever the slow nodes have reached by then (REG's
* delay line, the NB and VSET filters), and single points of the supply and
* noise benches landed on those unsettled levels. 20 ms is many times the
* slowest filter, VSET's 1.2 ms.

* Reference, bias, detector, regulator and mirror. The amplitude loop is
* opened only by vshift, a noiseless DC source between the detector's VDET
* and the regulator's input, so the detector, its bias network and VBD all
* reach the output. XI is held at a DC level by a noiseless source and the
* mirror output at the regulated XO level.
.param xo_level=0.4

vdd VDD 0 {vdd}

* Reference current with its source impedance, whose noise counts
iref 0 IREF dc 10u
rref IREF 0 10Meg
cref IREF 0 1p

xbias VDD 0 IREF bypass nb vbd bias_ref
xdet VDD 0 xi vbd nb run bypass vdet_out vset amp_detector
xreg VDD 0 vdet vset nb iin reg bypass run amp_regulator
xmir VDD 0 iin iout nb fvf_mirror

* Loop opened by a DC level shift, VDET = detector output + shift
vshift vdet vdet_out dc 0

* XI at its DC level, no swing
vxi xi 0 dc {xo_level} ac 1

* Output held at the regulated XO level; hsense gives 1 V per A, noiselessly
vxo xo 0 {xo_level}
vsense iout xo 0
hsense sense 0 vsense 1

* regulated state of the latch: REG and RUN high, bypasses open
.nodeset v(reg)={vdd} v(bypass)=0

.control
set num_threads=1
optran 1 0 1 10u 20m 0
set width=400

* Shift against output current
* The range holds every corner's regulated current with margin, 50 uA at
* ESR 20 up to about 320 uA at ESR 80 at ss.
dc vshift -0.5 0 0.005
let iout_ua = 1e6*i(vsense)
meas dc shift_40 when iout_ua=40 cross=1
meas dc shift_70 when iout_ua=70 cross=1
meas dc shift_110 when iout_ua=110 cross=1
meas dc shift_160 when iout_ua=160 cross=1
meas dc shift_220 when iout_ua=220 cross=1
meas dc shift_290 when iout_ua=290 cross=1
meas dc shift_340 when iout_ua=340 cross=1
set shifts = ( $&shift_40 $&shift_70 $&shift_110 $&shift_160 $&shift_220 $&shift_290 $&shift_340 )

* Noise at each point, keeping the worst
* Each operating point must carry its target current within 1%.
set targets = ( 40 70 110 160 220 290 340 )
set point = 0
set worst_pa = 0
set worst_shift = 0
foreach shift $shifts
  let point = $point + 1
  set point = $&point
  set target = $targets[$point]
  set here = $shift
  alter vshift dc = $here
  op
  let regulated = v(reg) gt 0.5*v(vdd) and v(bypass) lt 0.5*v(vdd) and v(run) gt 0.5*v(vdd)
  if regulated = 0
    echo "error: the latch is not in its regulated state at shift $here"
    quit 1
  end
  let point_ua = 1e6*i(vsense)
  let miss = abs(point_ua/$target - 1)

  * A fresh operating point can sit about a millivolt of VSET away from the
  * sweep's, a percent of the current, so a point that misses is moved once
  * along its local slope before it is judged.
  if miss > 0.01
    set first_ua = $&point_ua
    let probe = $here + 0.002
    alter vshift dc = $&probe
    op
    let slope = (1e6*i(vsense) - $first_ua)/0.002
    let moved = $here + ($target - $first_ua)/slope
    set here = $&moved
    alter vshift dc = $here
    op
    let regulated = v(reg) gt 0.5*v(vdd) and v(bypass) lt 0.5*v(vdd) and v(run) gt 0.5*v(vdd)
    if regulated = 0
      echo "error: the latch is not in its regulated state at shift $here"
      quit 1
    end
    let point_ua = 1e6*i(vsense)
    let miss = abs(point_ua/$target - 1)
  end
  set point_ua = $&point_ua
  if miss > 0.01
    echo "error: the operating point at shift $here carries $point_ua uA against $target uA"
    quit 1
  end
  let pair_mv = 1000*(v(vdet) - v(vset))
  set pair_mv = $&pair_mv
  noise v(sense) vxi dec 1 100k 100k 1
  let point_pa = 1e12*onoise_spectrum
  set point_pa = $&point_pa
  echo "point: shift $here V, iout $point_ua uA, $point_pa pA/rtHz, pair $pair_mv mV"
  if $point_pa gt $worst_pa
    set worst_pa = $point_pa
    set worst_shift = $here
  end
end

* Worst point again, for its contributors
alter vshift dc = $worst_shift
op
let iout_ua = 1e6*i(vsense)
echo "iout_ua = $&iout_ua"
noise v(sense) vxi dec 1 100k 100k 1
let in_pa = 1e12*onoise_spectrum
echo "in_pa = $&in_pa"
print all > noise_contrib.txt
.endc

.end
