Aarxo power-up without a crystal: the regulated latch at the end of slow and fast supply ramps

.param tramp=10u

* Supplies and reference current ramp together
vdd VDD 0 pwl(0 0 {tramp} {vdd})
vddb VDDB 0 pwl(0 0 {tramp} {vdd})
iref 0 IREF pwl(0 0 {tramp} 10u)
rref IREF 0 10Meg
cref IREF 0 1p
vlevel level 0 {vdd}

* Code 32, as in the osc bench
xbuf0 VSSB 0 0 VDDB VDDB B0 sky130_fd_sc_hd__buf_2
xbuf1 VSSB 0 0 VDDB VDDB B1 sky130_fd_sc_hd__buf_2
xbuf2 VSSB 0 0 VDDB VDDB B2 sky130_fd_sc_hd__buf_2
xbuf3 VSSB 0 0 VDDB VDDB B3 sky130_fd_sc_hd__buf_2
xbuf4 VSSB 0 0 VDDB VDDB B4 sky130_fd_sc_hd__buf_2
xbuf5 VDDB 0 0 VDDB VDDB B5 sky130_fd_sc_hd__buf_2
vssb VSSB 0 0

* No crystal, so the amplitude loop can never regulate and REG must stay low
xdut VDD 0 XI XO IREF B0 B1 B2 B3 B4 B5 CLK aarxo
cclk CLK 0 20f

.include ../cells/aarxo.spice

.control
set num_threads=1
save v(vdd) v(level) v(xdut.reg) v(xdut.xreg.hold)

* 10 us, 100 us and 1 ms ramps
* Each run goes on 10 us past the end of its ramp, which covers the release
* of the power-on reset after the fast ramp, and REG is taken at its
* highest over those 10 us.
* Every node starts at 0 V with the supply (uic). An operating point at 0 V
* fails at ss_cold and would fall back to a pseudo-transient of its own.
* Steps stay at 25 ns or less: with steps of 2 us the release edge of the
* reset flipped the latch in one step at ss_cold, which 50 ns steps did not.
let reg_worst = 0
foreach ramp 10u 100u 1m
  alterparam tramp = $ramp
  reset
  let tstep = $ramp/2000
  let tmax = 25n
  let tstop = $ramp + 10u
  tran $&tstep $&tstop 0 $&tmax uic
  let reg_at_end = 1e9
  let vdd_at_end = 0
  let vdd_level = 1e9
  meas tran vdd_level find v(level) at=$ramp
  meas tran reg_at_end max v(xdut.reg) from=$ramp to=$&tstop
  meas tran vdd_at_end find v(vdd) at=$ramp
  if vdd_at_end < 0.99*vdd_level
    echo "error: the supply is not up at the end of the $ramp ramp"
    let reg_worst = 1e9
  end
  echo "reg_end_$ramp = $&reg_at_end"

  * the reset still holds when the ramp ends, whatever its length
  let hold_at_end = 1e9
  meas tran hold_at_end find v(xdut.xreg.hold) at=$ramp
  if hold_at_end > 1e3
    echo "error: no hold level at the end of the $ramp ramp"
  else
    let hold_share = hold_at_end/vdd_at_end
    echo "hold_end_$ramp = $&hold_share"
  end
  if reg_at_end > reg_worst
    let reg_worst = reg_at_end
  end
end
echo "reg_max_v = $&reg_worst"
.endc

.end
