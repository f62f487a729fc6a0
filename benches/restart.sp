Aarxo whole circuit, scaled crystal stopped and released in regulation

* The osc bench's circuit without its compliance replica. The crystal runs
* into regulation, a bench resistance in its motional arm then stops it for
* stop_for, and the run goes on for run_after once it is released.
* Source stepping alone finds this circuit's operating point. Gmin stepping
* fails first at most corners and takes about ten times as long.
.option gminsteps=0

* Scaled bench crystal, 24 MHz at 10 pF load
.param esr=80
.param cm=0.4p c0x=2p
.param fs={24e6/sqrt(1 + cm/(c0x + 10p))}
.param lm={1/(39.4784176*fs*fs*cm)}
.param tramp=1u

* Stop: start, length, run after the release
* The detector releases its bypasses about 8 us after REG, and at tt the
* swing is steady from about 20 us.
.param stop_at=60u stop_for=600u run_after=1m
.param rstop=5k stop_edge=1u
.csparam stop_at={stop_at}
.csparam stop_for={stop_for}
.csparam run_after={run_after}

* Supplies: macro, bench drivers and loads
vdd VDD 0 pwl(0 0 {tramp} {vdd})
vddb VDDB 0 pwl(0 0 {tramp} {vdd})

* Reference current with its source impedance, ramped with the supply
iref 0 IREF dc 10u pwl(0 0 {tramp} 10u)
rref IREF 0 10Meg
cref IREF 0 1p

* Code 32, mid-scale, as in the osc bench
xbuf0 VSSB 0 0 VDDB VDDB B0 sky130_fd_sc_hd__buf_2
xbuf1 VSSB 0 0 VDDB VDDB B1 sky130_fd_sc_hd__buf_2
xbuf2 VSSB 0 0 VDDB VDDB B2 sky130_fd_sc_hd__buf_2
xbuf3 VSSB 0 0 VDDB VDDB B3 sky130_fd_sc_hd__buf_2
xbuf4 VSSB 0 0 VDDB VDDB B4 sky130_fd_sc_hd__buf_2
xbuf5 VDDB 0 0 VDDB VDDB B5 sky130_fd_sc_hd__buf_2
vssb VSSB 0 0

xdut VDD 0 XI XO IREF B0 B1 B2 B3 B4 B5 CLK aarxo

* Crystal, with the bench's stop element in series with its ESR
* brs puts rstop times the stop control in series with rx, with edges of
* stop_edge. A step of 5 kOhm against about 1 mA of motional current would
* put volts across the arm at once; over 1 us the crystal's energy drains as
* the resistance rises. A current source in place of rx left node xr
* singular during source stepping.
lx XI xm {lm}
cx xm xr {cm}
rx xr xs {esr}
vsense xs xt 0
brs xt XO v=i(vsense)*{rstop}*v(stop)
c0 XI XO {c0x}
vstop stop 0 pwl(0 0 {stop_at} 0 {stop_at + stop_edge} 1
+ {stop_at + stop_for} 1 {stop_at + stop_for + stop_edge} 0)

* Clock load, four inverter inputs and wire
xclk0 CLK 0 0 VDDB VDDB clkn0 sky130_fd_sc_hd__inv_2
xclk1 CLK 0 0 VDDB VDDB clkn1 sky130_fd_sc_hd__inv_2
xclk2 CLK 0 0 VDDB VDDB clkn2 sky130_fd_sc_hd__inv_2
xclk3 CLK 0 0 VDDB VDDB clkn3 sky130_fd_sc_hd__inv_2
cclk CLK 0 20f

.include ../cells/aarxo.spice

.control
set num_threads=1
save v(xi) v(xdut.vdet) v(xdut.vset) v(xdut.reg) v(xdut.xdet.track) v(xdut.xdet.vsr)

* The post script takes the stop's times from this file
let stop_end = stop_at + stop_for
let run_end = stop_end + run_after
echo "stop_at = $&stop_at" > restart_times.txt
echo "stop_end = $&stop_end" >> restart_times.txt
echo "run_end = $&run_end" >> restart_times.txt

* Steps of at most 1 ns, as in the osc bench
tran 1n $&run_end 0 1n

set wr_singlescale
set wr_vecnames
wrdata restart_wave.txt v(xi) v(xdut.vdet) v(xdut.vset) v(xdut.reg) v(xdut.xdet.track) v(xdut.xdet.vsr)
.endc

.end
