Aarxo power-up without a crystal: the regulated latch once the reset has released it after slow and fast supply ramps

.param tramp=10u
.param tfine=9.8u
.param tpace=250n

* Supplies and reference current ramp together
vdd VDD 0 pwl(0 0 {tramp} {vdd})
vddb VDDB 0 pwl(0 0 {tramp} {vdd})
iref 0 IREF pwl(0 0 {tramp} 10u)
rref IREF 0 10Meg
cref IREF 0 1p
vlevel level 0 {vdd}

* Half the supply, the threshold at which the arm node is read
ehalf half 0 VDD 0 0.5

* Step pacing
* A pulse on a node of its own, from shortly before the end of the ramp, with
* a corner every tpace. Each corner is a breakpoint, and ngspice takes its
* first step after a breakpoint at a tenth of the interval, so the steps
* average about tpace/4.5 through the release of the reset while the ramp
* itself runs on coarse steps. A pulse of zero width set no breakpoints.
* Nothing else connects to this node.
vpace pace 0 pulse(0 1 {tfine} {tpace} {tpace} {tpace} {4*tpace})
rpace pace 0 1Meg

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
save v(vdd) v(level) v(half) v(xdut.reg) v(xdut.xreg.hold) v(xdut.xreg.arm)

* 10 us, 100 us, 1 ms and 10 ms ramps
* Each run goes on for a fifth of its ramp after the end, and at least
* 60 us, which covers the release of the reset after every ramp: the latch
* is armed 3 to 6 us after a 10 us ramp and 0.46 to 0.91 ms after a 10 ms
* ramp. REG is taken at its highest from the moment the latch is armed to
* the end of the run, and that window must last 20 us or more.
* Every node starts at 0 V with the supply (uic). An operating point at 0 V
* fails at ss_cold and would fall back to a pseudo-transient of its own.
* Steps are held under a five-hundredth of the ramp while it rises and
* paced from 98% of the ramp on. With steps of 2 us the release edge of the
* reset flipped the latch in one step at ss_cold, which 50 ns steps did not.
let reg_worst = 0
foreach ramp 10u 100u 1m 10m
  let tfine = 0.98*$ramp
  let tstop = $ramp + 0.2*$ramp
  if tstop < $ramp + 60u
    let tstop = $ramp + 60u
  end
  alterparam tramp = $ramp
  alterparam tfine = $&tfine
  reset
  let tstep = $ramp/2000
  let tmax = $ramp/500
  tran $&tstep $&tstop 0 $&tmax uic

  let vdd_level = 1e9
  let vdd_at_end = 0
  meas tran vdd_level find v(level) at=$ramp
  meas tran vdd_at_end find v(vdd) at=$ramp
  if vdd_at_end < 0.99*vdd_level
    echo "error: the supply is not up at the end of the $ramp ramp"
    let reg_worst = 1e9
  end

  * the reset still holds when the ramp ends, whatever its length
  let hold_at_end = 1e9
  meas tran hold_at_end find v(xdut.xreg.hold) at=$ramp
  if hold_at_end > 1e3
    echo "error: no hold level at the end of the $ramp ramp"
  else
    let hold_share = hold_at_end/vdd_at_end
    echo "hold_end_$ramp = $&hold_share"
  end

  * armed: the last rise of arm through half the supply, still high at the end
  let arm_time = -1
  meas tran arm_time when v(xdut.xreg.arm)=v(half) rise=last
  let last = length(time) - 1
  let arm_last = v(xdut.xreg.arm)[last]
  let half_last = v(half)[last]
  if arm_time < 0
    echo "error: the latch was never armed in the run of the $ramp ramp"
    let reg_worst = 1e9
  else
    if arm_last < half_last
      echo "error: the latch was not armed at the end of the run of the $ramp ramp"
      let reg_worst = 1e9
    else
      let arm_us = 1e6*(arm_time - $ramp)
      echo "arm_us_$ramp = $&arm_us"
      if tstop - arm_time < 20u
        echo "error: the latch was armed less than 20 us before the end of the run of the $ramp ramp"
        let reg_worst = 1e9
      else
        let reg_armed = 1e9
        meas tran reg_armed max v(xdut.reg) from=$&arm_time to=$&tstop
        echo "reg_$ramp = $&reg_armed"
        if reg_armed > reg_worst
          let reg_worst = reg_armed
        end
      end
    end
  end
end
echo "reg_max_v = $&reg_worst"
.endc

.end
