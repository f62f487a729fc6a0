Aarxo core current over the supply range at fixed regulator control

* Reference, bias, detector, regulator and mirror, with the mirror's output
* held at the regulated XO level. The regulator's input is held at a fixed
* offset from VSET, so the figure is the change of the core current that the
* supply makes at constant control. Every corner regulates somewhere between
* about 50 uA (ESR 20 Ohm) and 300 uA (ESR 80 Ohm), so the bench steps the
* control over 40 to 360 uA and reports the worst change.
.param xo_level=0.4

vdd VDD 0 {vdd}

* Reference current with its source impedance
iref 0 IREF dc 10u
rref IREF 0 10Meg
cref IREF 0 1p

xbias VDD 0 IREF bypass nb vbd bias_ref
xdet VDD 0 xi vbd nb reg bypass vdet vset amp_detector
xreg VDD 0 vdet vset nb iin reg bypass amp_regulator
xmir VDD 0 iin iout nb fvf_mirror

* Regulator control, VDET = VSET + offset
* The B source only copies VSET's DC level, so it adds no load to the VSET
* filter.
bvdet vdet vlx v=v(vset)
voffset vlx 0 dc 0

* Output and XI held at the regulated XO level
vxo xo 0 {xo_level}
vsense iout xo 0
vxi xi 0 dc {xo_level}

.control
set num_threads=1

* Control offset for each current, at the corner's own supply
set targets = ( 40 100 200 360 )
dc voffset -0.3 0.3 0.005
let iout_ua = 1e6*i(vsense)
meas dc offset1 when iout_ua=40 rise=1
meas dc offset2 when iout_ua=100 rise=1
meas dc offset3 when iout_ua=200 rise=1
meas dc offset4 when iout_ua=360 rise=1
set offsets = ( $&offset1 $&offset2 $&offset3 $&offset4 )

* Supply sweep at each control
set worst = 0
set worst_ua = 0
foreach point 1 2 3 4
  set target = $targets[$point]
  set offset = $offsets[$point]
  alter voffset dc = $offset
  dc vdd 1.62 1.98 0.03
  let iout_ua = 1e6*i(vsense)
  let change = 100*(vecmax(iout_ua) - vecmin(iout_ua))/$target
  echo "at $target uA: offset $offset V, change $&change %"
  if change > $worst
    set worst = $&change
    set worst_ua = $target
  end
end

echo "change_pct = $worst"
echo "change_at_ua = $worst_ua"
.endc

.end
