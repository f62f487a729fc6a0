Aarxo phase noise at 10 kHz, an estimate from .noise at the regulated point

* This is an estimate: ngspice has no periodic noise analysis, and its
* devices are silent in a transient. The deck wires the macro's blocks as
* cells/aarxo.spice does, at code 32, with two bench sources added: vshift,
* a noiseless DC source between the detector's VDET and the regulator's
* input, which opens the amplitude loop and sets the core current, and
* vsense, which senses the mirror's output current into XO. The real
* crystal's motional arm is left out, its ESR and shunt capacitance stay.
* At each core current over the regulated range the deck prints
*   the loop's series noise at 24 MHz, v(xr,xo) with the motional arm open,
*     which holds the ESR's own noise and all that the circuit puts on XI
*     and XO,
*   XI per ampere of motional current and the circuit's capacitance seen
*     by the arm, at 24 MHz, for the carrier and for the pushing,
*   the noise on XI at 24 MHz, which sets the floor,
*   the core current's noise at 10 kHz, detector, reference and mirror
*     included,
* and benches/phase_noise.py turns them into the Leeson-form figure.
* Operating points by source stepping, else by a 20 ms transient from rest
* Gmin stepping fails first at most corners and takes about ten times as
* long, so it is skipped. ngspice's transient fallback runs only 10 us by
* default and keeps whatever the slow nodes have reached by then (REG's
* delay line, the NB and VSET filters), and single points of the supply and
* noise benches landed on those unsettled levels. 20 ms is many times the
* slowest filter, VSET's 1.2 ms.

.param esr=80
.param c0x=2p
.param xo_level=0.4

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}

* Reference current with its source impedance
iref 0 IREF dc 10u
rref IREF 0 10Meg
cref IREF 0 1p

* Code 32
xbuf0 VSSB 0 0 VDDB VDDB B0 sky130_fd_sc_hd__buf_2
xbuf1 VSSB 0 0 VDDB VDDB B1 sky130_fd_sc_hd__buf_2
xbuf2 VSSB 0 0 VDDB VDDB B2 sky130_fd_sc_hd__buf_2
xbuf3 VSSB 0 0 VDDB VDDB B3 sky130_fd_sc_hd__buf_2
xbuf4 VSSB 0 0 VDDB VDDB B4 sky130_fd_sc_hd__buf_2
xbuf5 VDDB 0 0 VDDB VDDB B5 sky130_fd_sc_hd__buf_2
vssb VSSB 0 0

* Macro, as the top level wires it
xbias VDD 0 IREF bypass nb vbd bias_ref
xdet VDD 0 XI vbd nb run bypass vdet_out vset amp_detector
xreg VDD 0 vdet vset nb iin reg bypass run amp_regulator
xmir VDD 0 iin iout nb fvf_mirror
xcore XI XO 0 xo_core
xbankxi XI VDD 0 B0 B1 B2 B3 B4 B5 load_bank
xbankxo XO VDD 0 B0 B1 B2 B3 B4 B5 load_bank
xloadxi XI 0 pin_load
xloadxo XO 0 pin_load
xsq VDD 0 XI CLK squarer
cwxi XI 0 30f
cwxo XO 0 30f
cwnb nb 0 25f
cwiin iin 0 25f
cwvdet vdet 0 10f
cwvset vset 0 10f

* Loop opened by a DC level shift, VDET = detector output + shift
vshift vdet vdet_out dc 0

* Mirror output at the regulated XO level
* In regulation the core runs in class C, and XO's DC level sits about 0.2 V
* below the quiescent level that this bench finds, which at 1.62 V would
* leave the mirror without headroom. A noiseless B source holds the mirror's
* output at xo_level and passes its whole current, noise included, to XO.
* hsense gives 1 V per A of that current, noiselessly.
vsense iout ihold 0
bhold ihold XO v = {xo_level} - v(XO)
hsense sense 0 vsense 1

* Clock load, four inverter inputs and wire
xclk0 CLK 0 0 VDDB VDDB clkn0 sky130_fd_sc_hd__inv_2
xclk1 CLK 0 0 VDDB VDDB clkn1 sky130_fd_sc_hd__inv_2
xclk2 CLK 0 0 VDDB VDDB clkn2 sky130_fd_sc_hd__inv_2
xclk3 CLK 0 0 VDDB VDDB clkn3 sky130_fd_sc_hd__inv_2
cclk CLK 0 20f

* Crystal without its motional arm, and a 1 A test current in the arm's place
rx xr XI {esr}
c0 XI XO {c0x}
iac XO xr dc 0 ac 1

* regulated state of the latch: REG and RUN high, bypasses open
.nodeset v(reg)={vdd} v(bypass)=0 v(xreg.q)={vdd} v(xreg.qb)=0

.control
set num_threads=1
optran 1 0 1 10u 20m 0
set width=400

* Shift against core current
* At ESR 80 Ohm every corner regulates between about 150 and 300 uA, which
* the five corners reach with shifts of -0.26 to -0.13 V. Each point of the
* sweep costs a gmin-stepped solve, so the sweep keeps to -0.45 to 0.05 V.
dc vshift -0.45 0.05 0.01
let iout_ua = 1e6*i(vsense)
meas dc shift_1 when iout_ua=120 cross=1
meas dc shift_2 when iout_ua=160 cross=1
meas dc shift_3 when iout_ua=210 cross=1
meas dc shift_4 when iout_ua=270 cross=1
meas dc shift_5 when iout_ua=340 cross=1
set shifts = ( $&shift_1 $&shift_2 $&shift_3 $&shift_4 $&shift_5 )
set targets = ( 120 160 210 270 340 )

set point = 0
foreach shift $shifts
  let next = $point + 1
  set point = $&next
  alter vshift dc = $shift
  op
  let regulated = v(reg) gt 0.5*v(vdd) and v(bypass) lt 0.5*v(vdd) and v(run) gt 0.5*v(vdd)
  if regulated = 0
    echo "error: the latch is not in its regulated state at shift $shift"
    quit 1
  end
  let point_ua = 1e6*i(vsense)
  set point_ua = $&point_ua
  let target = $targets[$point]
  if abs(point_ua/target - 1) > 0.05
    echo "error: the operating point at shift $shift carries $point_ua uA, not $&target uA"
    quit 1
  end

  * carrier and load at 24 MHz
  ac lin 1 24e6 24e6
  let zc = v(xi) - v(xo)
  let xi_per_a = mag(v(xi))
  let esr_ohm = real(v(xr) - v(xi))
  let ctot_pf = -1e12/(2*pi*24e6*imag(zc))
  set xi_per_a = $&xi_per_a
  set ctot_pf = $&ctot_pf
  set esr_ohm = $&esr_ohm

  * series noise of the loop at the carrier
  noise v(xr,xo) iac lin 1 24e6 24e6
  let en_nv = 1e9*onoise_spectrum
  set en_nv = $&en_nv

  * additive noise on XI, which the squarer sees beside the carrier
  noise v(xi) iac lin 1 24e6 24e6
  let xn_nv = 1e9*onoise_spectrum
  set xn_nv = $&xn_nv

  * core current noise at the offset
  noise v(sense) iac lin 1 10e3 10e3
  let in_pa = 1e12*onoise_spectrum
  set in_pa = $&in_pa

  echo "noise_point current_ua $point_ua xi_ohm $xi_per_a ctot_pf $ctot_pf en_nv $en_nv in_pa $in_pa xn_nv $xn_nv esr_ohm $esr_ohm"
end
.endc

.end
