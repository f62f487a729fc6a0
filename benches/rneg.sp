Aarxo negative resistance at the start-up operating point, 24 MHz

* Operating points by source stepping, else by a 20 ms transient from rest
* Gmin stepping fails first at most corners and takes about ten times as
* long, so it is skipped. ngspice's transient fallback runs only 10 us by
* default and keeps whatever the slow nodes have reached by then (REG's
* delay line, the NB and VSET filters), and single points of the supply and
* noise benches landed on those unsettled levels. 20 ms is many times the
* slowest filter, VSET's 1.2 ms.

* The crystal's shunt capacitance stays in place; its motional arm is left out.
.param c0x=2p

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}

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
xbuf0 in0 0 0 VDDB VDDB B0 sky130_fd_sc_hd__buf_2
xbuf1 in1 0 0 VDDB VDDB B1 sky130_fd_sc_hd__buf_2
xbuf2 in2 0 0 VDDB VDDB B2 sky130_fd_sc_hd__buf_2
xbuf3 in3 0 0 VDDB VDDB B3 sky130_fd_sc_hd__buf_2
xbuf4 in4 0 0 VDDB VDDB B4 sky130_fd_sc_hd__buf_2
xbuf5 in5 0 0 VDDB VDDB B5 sky130_fd_sc_hd__buf_2

xdut VDD 0 XI XO IREF B0 B1 B2 B3 B4 B5 CLK aarxo
c0 XI XO {c0x}

* Clock load, four inverter inputs and wire
xclk0 CLK 0 0 VDDB VDDB clkn0 sky130_fd_sc_hd__inv_2
xclk1 CLK 0 0 VDDB VDDB clkn1 sky130_fd_sc_hd__inv_2
xclk2 CLK 0 0 VDDB VDDB clkn2 sky130_fd_sc_hd__inv_2
xclk3 CLK 0 0 VDDB VDDB clkn3 sky130_fd_sc_hd__inv_2
cclk CLK 0 20f

* 1 A test current into XI, out of XO
iac XO XI dc 0 ac 1

.include ../cells/aarxo.spice

.control
set num_threads=1
optran 1 0 1 10u 20m 0

* With no swing the detector holds the regulator at its full tail, which is
* the start-up current.
op
let vsup = v(vdd)
set vsup = $&vsup

* Bisection for the code whose effective load, without C0, is nearest 10 pF
set lo = 0
set hi = 63
set step = 0
while $step < 9
  if $step = 0
    set code = $lo
  else
    if $step = 1
      set code = $hi
    else
      let gap = $hi - $lo
      if gap < 2
        break
      end
      let mid = floor(($lo + $hi)/2)
      set code = $&mid
    end
  end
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
  let z = v(xi) - v(xo)
  let w = 2*pi*24e6
  let zc = 1/(1/z - j(w*2e-12))
  let cl = -1e12/(w*imag(zc))
  let rn = -real(z)
  echo code $code effective load $&cl pF, negative resistance $&rn ohm
  if $step < 2
    if $step = 0
      set cl_lo = $&cl
      set rn_lo = $&rn
    else
      set cl_hi = $&cl
      set rn_hi = $&rn
    end
  else
    if cl < 10
      set lo = $code
      set cl_lo = $&cl
      set rn_lo = $&rn
    else
      set hi = $code
      set cl_hi = $&cl
      set rn_hi = $&rn
    end
  end
  let next = $step + 1
  set step = $&next
end

* Nearer of the two codes around 10 pF
let below = 10 - $cl_lo
let above = $cl_hi - 10
if below < above
  let r_neg_ohm = $rn_lo
  let cl_used = $cl_lo
  set code_used = $lo
else
  let r_neg_ohm = $rn_hi
  let cl_used = $cl_hi
  set code_used = $hi
end
echo "code_used = $code_used"
echo "cl_used_pf = $&cl_used"
echo "r_neg_ohm = $&r_neg_ohm"
.endc

.end
