Aarxo load bank, effective load between XI and XO over 64 codes

* Operating points by source stepping, else by a 20 ms transient from rest
* Gmin stepping fails first at most corners and takes about ten times as
* long, so it is skipped. ngspice's transient fallback runs only 10 us by
* default and keeps whatever the slow nodes have reached by then (REG's
* delay line, the NB and VSET filters), and single points of the supply and
* noise benches landed on those unsettled levels. 20 ms is many times the
* slowest filter, VSET's 1.2 ms.

* The effective load moves with the core's current, and every corner
* regulates somewhere between about 50 uA (ESR 20 Ohm) and 300 uA (ESR 80 Ohm).
* The bench holds the core at 40 and 360 uA in turn and reports the worst of
* each figure. The loads and steps move monotonically with the current (a
* run at 150 uA too fell between the two at tt), so the ends hold the worst.
* A copy of the core, fed those currents, gives the XO level
* that marks each one.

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

* Amplitude loop opened at the detector output
* A noiseless DC source overrides the detector's output, which at 24 MHz is
* held by its filter capacitor anyway.
vdet xdut.vdet 0 dc 1

* Core copy that marks the current by its XO level
xcore_copy XIC XOC 0 xo_core
icopy 0 XOC dc 40u

* 1 A test current into XI, out of XO
iac XO XI dc 0 ac 1

.control
set num_threads=1
optran 1 0 1 10u 20m 0
set currents = ( 40 360 )
op
let vsup = v(vdd)
set vsup = $&vsup

* Worst of each figure over the two currents
set cl_min = 0
set cl_max = 1e3
set step_min = 1e3
set step_max = 0

foreach point 1 2
  set current = $currents[$point]

  * detector level that gives this core current, at code 0
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  alter vb3 dc = 0
  alter vb4 dc = 0
  alter vb5 dc = 0
  alter icopy dc = $current*1e-6
  op
  let xo_mark = v(xoc)
  set xo_mark = $&xo_mark
  dc vdet 0.2 1.6 0.02
  meas dc vdet_coarse when v(xo)=$xo_mark rise=1
  let from = vdet_coarse - 0.02
  let to = vdet_coarse + 0.02
  dc vdet $&from $&to 0.001
  meas dc vdet_held when v(xo)=$xo_mark rise=1
  set vdet_held = $&vdet_held
  alter vdet dc = $vdet_held

  set loads = ( )
  set code = 0
  while $code < 64
    let v0 = $vsup*($code - 2*floor($code/2))
    let v1 = $vsup*(floor($code/2) - 2*floor($code/4))
    let v2 = $vsup*(floor($code/4) - 2*floor($code/8))
    let v3 = $vsup*(floor($code/8) - 2*floor($code/16))
    let v4 = $vsup*(floor($code/16) - 2*floor($code/32))
    let v5 = $vsup*floor($code/32)
    alter vb0 dc = $&v0
    alter vb1 dc = $&v1
    alter vb2 dc = $&v2
    alter vb3 dc = $&v3
    alter vb4 dc = $&v4
    alter vb5 dc = $&v5
    ac lin 1 24e6 24e6
    let load = -1e12/(2*pi*24e6*imag(v(xi)-v(xo)))
    set loads = ( $loads $&load )
    let next = $code + 1
    set code = $&next
  end

  compose cl values $loads
  let steps = cl[1,63] - cl[0,62]
  let low = cl[0]
  let high = cl[63]
  let smallest = vecmin(steps)
  let largest = vecmax(steps)
  echo "at $current uA: VDET $vdet_held V, code 0 $&low pF, code 63 $&high pF, steps $&smallest to $&largest pF"
  if low > $cl_min
    set cl_min = $&low
  end
  if high < $cl_max
    set cl_max = $&high
  end
  if smallest < $step_min
    set step_min = $&smallest
  end
  if largest > $step_max
    set step_max = $&largest
  end
end

echo "cl_min_pf = $cl_min"
echo "cl_max_pf = $cl_max"
echo "step_min_pf = $step_min"
echo "step_max_pf = $step_max"
.endc

.include ../cells/aarxo.spice

.end
