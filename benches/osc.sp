Aarxo whole circuit, scaled crystal, start-up from a supply ramp

* Source stepping alone finds this circuit's operating point. Gmin stepping
* fails first at most corners and takes about ten times as long.
.option gminsteps=0

* Scaled bench crystal, 24 MHz at 10 pF load
.param esr=80
.param cm=0.4p c0x=2p
.param fs={24e6/sqrt(1 + cm/(c0x + 10p))}
.param lm={1/(39.4784176*fs*fs*cm)}
.param tramp=1u

* Supply interruption, none by default
* With dip=1 the macro's supply, the drivers' supply and IREF fall to zero
* at 30 us over 1 us, stay off for 5 us and return over 1 us, and the run
* goes on to 75 us. The interruption is shorter than the detector's release
* delay, so the run shows whether every start-up state is restored.
.param dip=0
.csparam dip={dip}

* Supplies: macro, bench drivers and loads, compliance replica
* The replica's supply is steady, so that it can be swept after the run.
vdd VDD 0 pwl(0 0 {tramp} {vdd} 30u {vdd} 31u {vdd*(1-dip)} 36u {vdd*(1-dip)} 37u {vdd})
vddb VDDB 0 pwl(0 0 {tramp} {vdd} 30u {vdd} 31u {vdd*(1-dip)} 36u {vdd*(1-dip)} 37u {vdd})
vddr VDDR 0 dc {vdd}

* Reference current with its source impedance, ramped with the supply
* The transient takes the ramp; the compliance sweep takes the DC value.
iref 0 IREF dc 10u pwl(0 0 {tramp} 10u 30u 10u 31u {10u*(1-dip)} 36u {10u*(1-dip)} 37u 10u)
rref IREF 0 10Meg
cref IREF 0 1p

* Load code, 32 (mid-scale) by default
* Each driver's input follows VDDB or VSSB as its bit of the code says.
* A .if can't pick the ties instead, because it leaves the kit's own
* parameters undefined in ngspice.
.param code=32
ebit0 D0 VSSB VDDB VSSB {code - 2*floor(code/2)}
ebit1 D1 VSSB VDDB VSSB {floor(code/2) - 2*floor(code/4)}
ebit2 D2 VSSB VDDB VSSB {floor(code/4) - 2*floor(code/8)}
ebit3 D3 VSSB VDDB VSSB {floor(code/8) - 2*floor(code/16)}
ebit4 D4 VSSB VDDB VSSB {floor(code/16) - 2*floor(code/32)}
ebit5 D5 VSSB VDDB VSSB {floor(code/32) - 2*floor(code/64)}
xbuf0 D0 0 0 VDDB VDDB B0 sky130_fd_sc_hd__buf_2
xbuf1 D1 0 0 VDDB VDDB B1 sky130_fd_sc_hd__buf_2
xbuf2 D2 0 0 VDDB VDDB B2 sky130_fd_sc_hd__buf_2
xbuf3 D3 0 0 VDDB VDDB B3 sky130_fd_sc_hd__buf_2
xbuf4 D4 0 0 VDDB VDDB B4 sky130_fd_sc_hd__buf_2
xbuf5 D5 0 0 VDDB VDDB B5 sky130_fd_sc_hd__buf_2
vssb VSSB 0 0

xdut VDD 0 XI XO IREF B0 B1 B2 B3 B4 B5 CLK aarxo

* Crystal
lx XI xm {lm}
cx xm xr {cm}
rx xr XO {esr}
c0 XI XO {c0x}

* Clock load, four inverter inputs and wire
xclk0 CLK 0 0 VDDB VDDB clkn0 sky130_fd_sc_hd__inv_2
xclk1 CLK 0 0 VDDB VDDB clkn1 sky130_fd_sc_hd__inv_2
xclk2 CLK 0 0 VDDB VDDB clkn2 sky130_fd_sc_hd__inv_2
xclk3 CLK 0 0 VDDB VDDB clkn3 sky130_fd_sc_hd__inv_2
cclk CLK 0 20f

* Compliance replica
* A second mirror on the macro's own NB line, at the start-up input current,
* whose output is swept after the transient. Its compliance at 1 mA is the
* lowest that the output stack has, so the headroom is a bound.
irep iinrep 0 dc 200u
xrep VDDR 0 iinrep outrep xdut.nb fvf_mirror
vrep outrep 0 dc 0.4

.include ../cells/aarxo.spice

.control
set num_threads=1
save v(xi) v(xo) v(clk) v(vdd) v(xdut.vdet) v(xdut.vset) v(xdut.reg) vdd#branch vrep#branch
save v(IREF) v(xdut.nb) v(xdut.xdet.vsr) v(xdut.xdet.track)
* plates of the bits that code 32 leaves off
save v(xdut.xbankxi.p0) v(xdut.xbankxi.p1) v(xdut.xbankxi.p2) v(xdut.xbankxi.p3) v(xdut.xbankxi.p4)
save v(xdut.xbankxo.p0) v(xdut.xbankxo.p1) v(xdut.xbankxo.p2) v(xdut.xbankxo.p3) v(xdut.xbankxo.p4)
* Steps of at most 1 ns, about 40 a cycle
* Against 0.5 ns at tt, the amplitude moved 0.05%, the start-up 0.2 cycles
* and VSET's error 0.16 mV, while the trapezoidal rule's phase error lowered
* the clock by 0.13% and the duty cycle moved 0.9 points; the run takes a
* third less time.
* The figures come from the last 2 us: 23 to 25 us, or 73 to 75 us after
* an interruption, 38 us after the supply has returned
* Both times are kept as text: a measure at the run's last point fails
* unless its time is written exactly as the stop time is.
set tstop = "25u"
set twin = "23u"
if dip > 0
  set tstop = "75u"
  set twin = "73u"
end
tran 1n $tstop 0 1n

* Operating points at power-up and in regulation
meas tran vdet_powerup find v(xdut.vdet) at=2u
meas tran vset_powerup find v(xdut.vset) at=2u
meas tran vdet_regulated avg v(xdut.vdet) from=$twin to=$tstop
meas tran vset_regulated avg v(xdut.vset) from=$twin to=$tstop
meas tran reg_end find v(xdut.reg) at=$tstop
meas tran reg_rise when v(xdut.reg)=0.8 rise=1
let reg_rise_us = 1e6*reg_rise
echo "reg_rise_us = $&reg_rise_us"
meas tran vdd_end find v(vdd) at=$tstop
meas tran xo_max max v(xo) from=$twin to=$tstop
meas tran idd avg vdd#branch from=$twin to=$tstop
let idd_ua = -idd*1e6 + 10
echo "idd_ua = $&idd_ua"

* Pair input at the regulated point, which marks this corner's own core
* current in mirror_noise's sweep at the same corner (make crossings)
let pair_mv = 1000*(vdet_regulated - vset_regulated)
echo "pair_mv = $&pair_mv"

* Settled bias: VSET against the replica's output, NB against the IREF diode
meas tran vsr_end avg v(xdut.xdet.vsr) from=$twin to=$tstop
meas tran nb_end avg v(xdut.nb) from=$twin to=$tstop
meas tran iref_end avg v(IREF) from=$twin to=$tstop
let vset_error_mv = 1000*abs(vset_regulated - vsr_end)
let nb_error_mv = 1000*abs(nb_end - iref_end)
let iref_headroom_v = vdd_end - iref_end
echo "vset_error_mv = $&vset_error_mv"
echo "nb_error_mv = $&nb_error_mv"
echo "iref_headroom_v = $&iref_headroom_v"

* The detector's gate-bias and VSET bypasses open about 8 us after REG.
* Until they do, VSET is tied to the replica and the error above reads
* near zero whether or not the bias has settled.
meas tran track_end find v(xdut.xdet.track) at=$tstop
let detector_bypass_v = track_end
echo "detector_bypass_v = $&detector_bypass_v"

* Highest voltage on an off plate, start-up overshoot included
meas tran plate_xi0 max v(xdut.xbankxi.p0) from=1u to=$tstop
meas tran plate_xi1 max v(xdut.xbankxi.p1) from=1u to=$tstop
meas tran plate_xi2 max v(xdut.xbankxi.p2) from=1u to=$tstop
meas tran plate_xi3 max v(xdut.xbankxi.p3) from=1u to=$tstop
meas tran plate_xi4 max v(xdut.xbankxi.p4) from=1u to=$tstop
meas tran plate_xo0 max v(xdut.xbankxo.p0) from=1u to=$tstop
meas tran plate_xo1 max v(xdut.xbankxo.p1) from=1u to=$tstop
meas tran plate_xo2 max v(xdut.xbankxo.p2) from=1u to=$tstop
meas tran plate_xo3 max v(xdut.xbankxo.p3) from=1u to=$tstop
meas tran plate_xo4 max v(xdut.xbankxo.p4) from=1u to=$tstop
compose plate_peaks values $&plate_xi0 $&plate_xi1 $&plate_xi2 $&plate_xi3 $&plate_xi4 $&plate_xo0 $&plate_xo1 $&plate_xo2 $&plate_xo3 $&plate_xo4
let off_plate_v = vecmax(plate_peaks)
echo "off_plate_v = $&off_plate_v"

* The start-up bypass must have opened by the end of the run
set xo_max = $&xo_max
set vdd_end = $&vdd_end
if reg_end > 0.5*vdd_end
  set wr_singlescale
  set wr_vecnames
  wrdata osc_wave.txt v(xi) v(clk)
else
  echo "error: the regulated latch never set, so the NB and VSET filters are still bypassed"
end

* Output compliance: the replica's output voltage where its current falls 1%
dc vrep 0.2 $vdd_end 0.005
let iout = vrep#branch
meas dc iout_low find iout at=0.4
let limit = 0.99*iout_low
meas dc compliance when iout=$&limit cross=last
let headroom_mv = 1000*(compliance - $xo_max)
echo "headroom_mv = $&headroom_mv"
.endc

.end
