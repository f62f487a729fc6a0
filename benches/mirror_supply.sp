Aarxo core current over the supply range at fixed regulator control

* Operating points by source stepping, else by a 20 ms transient from rest
* Gmin stepping fails first at most corners and takes about ten times as
* long, so it is skipped. ngspice's transient fallback runs only 10 us by
* default and keeps whatever the slow nodes have reached by then (REG's
* delay line, the NB and VSET filters), and single points of the supply and
* noise benches landed on those unsettled levels. 20 ms is many times the
* slowest filter, VSET's 1.2 ms.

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
xdet VDD 0 xi vbd nb run bypass vdet vset amp_detector
xreg VDD 0 vdet vset nb iin reg bypass run amp_regulator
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

.nodeset v(reg)=1.62 v(bypass)=0 v(xreg.q)=1.62 v(xreg.qb)=0

.control
set num_threads=1
optran 1 0 1 10u 20m 0

* Control offset for each current, at the corner's own supply
set targets = ( 40 100 200 360 )
dc voffset -0.3 0.3 0.005
let iout_ua = 1e6*i(vsense)
meas dc offset1 when iout_ua=40 rise=1
meas dc offset2 when iout_ua=100 rise=1
meas dc offset3 when iout_ua=200 rise=1
meas dc offset4 when iout_ua=360 rise=1
set offsets = ( $&offset1 $&offset2 $&offset3 $&offset4 )

* Supply steps at each control
* Each step is an operating point of its own from the regulated latch state.
* A continuous sweep let the latch fall into its other state at 1.98 V at
* ss_cold, which is not the state being measured.
set worst = 0
set worst_ua = 0
set latch_ok = 1
foreach point 1 2 3 4
  set target = $targets[$point]
  set offset = $offsets[$point]
  alter voffset dc = $offset
  set low = 1e9
  set high = 0
  foreach supply 1.62 1.65 1.68 1.71 1.74 1.77 1.8 1.83 1.86 1.89 1.92 1.95 1.98
    alter vdd dc = $supply
    op
    let now_ua = 1e6*i(vsense)
    if v(reg) < 0.5*v(vdd) or v(bypass) > 0.5*v(vdd) or v(run) < 0.5*v(vdd)
      set latch_ok = 0
    end
    if now_ua < $low
      set low = $&now_ua
    end
    if now_ua > $high
      set high = $&now_ua
    end
  end
  let change = 100*($high - $low)/$target
  echo "at $target uA: offset $offset V, change $&change %"
  if change > $worst
    set worst = $&change
    set worst_ua = $target
  end
end

* No figure when the latch left its regulated state
if $latch_ok = 1
  echo "change_pct = $worst"
  echo "change_at_ua = $worst_ua"
else
  echo "error: the regulated latch left its state during the supply steps"
end
.endc

.end
