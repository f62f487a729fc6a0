* Amplitude regulator: NMOS pair steering the mirror input, and the regulated latch

.subckt amp_regulator VDD VSS VDET VSET NB IIN REG BYPASS RUN

* Pair
* VDET falls as the swing grows. Its side feeds IIN, so a large swing moves
* the tail to the VSET side, whose drain goes to VDD through the sense diode.
* LVT at W/L=400 keeps the pair in weak inversion, where 50 mV steers the
* tail 4:1 and the tails keep 0.35 V; 400 um2 each for flicker noise.
xa ca VDET sa VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xb cb VSET sa VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
* Drain cascodes
* The two sides run at different inversion levels, so a common change of
* their VDS moved the split by 0.7% of the core current over the supply
* range at ff_hot. Wide, so their VGS leaves the IIN side its headroom.
xka IIN cg ca VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xkb sense cg cb VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* Cascode gate, the pair's source level plus a regular-VT diode
* xcr copies the VSET side at its density (5 uA against about 85 uA in
* regulation), so sr follows sa over the corners; the diode's higher
* threshold leaves the pair about 0.2 V.
xcr VDD VSET sr VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 10 uA, half through the diode
xct sr NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcd cg cg sr VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 uA into the diode; LVT, so that xcq keeps its VSD under cg at 1.62 V.
* Its supply dependence moves cg by millivolts only.
xcn pcb NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp pcb pcb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcq cg pcb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 120 uA of tail, long for flicker noise
* In the set comparator's DC sweep of VSET it carries 128 to 140 uA at the
* trip.
* 180 uA before, of which the VSET side returned up to 117 uA to VDD in
* regulation. With 120 uA the pair passes VDET to the core at about 4.5 mS
* instead of 6 at 340 uA, so the detector's noise counts less, and 120 uA
* still reach 625 uA of core current against at most about 320 uA that any
* corner regulates at. The VSET side carries 53 uA or more at the top of
* the regulated range, above the set comparator's trip.
xta sa NB VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=16 nf=8 ad=27.84 as=34.8 pd=194.3 ps=242.9
* floor, 5 uA into IIN at any swing, through the IIN side's cascode
* With its drain on IIN itself, which follows VDD, the floor's own output
* conductance moved the core current by 0.5% over the supply range at
* 40 uA (ff_cold); through xka, 0.07%.
xfl ca NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Regulated detector
* A copy of the VSET side's current against a sink on NB. In a DC sweep of
* VSET at the five corners it trips once that side carries 26 to 35 uA, 20
* to 26% of the tail (128 to 140 uA there). With no swing and the supply up
* the side carries at most 6.5 uA (ff_hot), and in regulation at least
* 53 uA at 400 uA of core current, the top of the range the loop is
* analysed over (ff_hot), so the trip sits near the middle.
* Sized for its own mismatch: by the kit's Pelgrom terms xps, xpc and xcs
* have 0.86, 0.79 and 0.77 mV of sigma, which move the trip by 0.42 to
* 0.72 uA at one sigma. Three sigma is at most 8.4% of the margin to the
* nearer of the two currents (ff_cold, regulated side), and 5.9% on the
* no-swing side at ff_hot, where that margin is least.
* The sense diode keeps its W/L of 160, so its VSG stays near 0.7 V at
* ss_cold and the VSET side's cascode keeps 0.37 V at the trip at 1.62 V;
* at W=20 it fell into triode and the regulated current moved 4.5% over the
* supply range. xpc's length keeps its area up at a ratio of about 15.
xps sense sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xpc set sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcs set NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=9.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcset set VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Latch, q low at power-up
* xin2 is longer than xip2, so that with no other drive the latch rests
* with q low, and xin1 is wider than xip1 for the same reason. xls
* overrides xip2 once set rises and the reset has released.
xls qb set nset VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarm nset arm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip1 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin2 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb VDD qb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl q VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Outputs
* REG follows the latch at once. BYPASS falls about 4 us later: REG ends
* the detector's power-up charge, which moves the regulated amplitude and
* with it the pair's common source, and that step reaches VSET through the
* pair's 3 pF of gate. A filter that is opened before the step has settled
* keeps the error for its whole time constant (0.6 ms for VSET). qd falls
* at about 0.25 uA, a copy of IREF, through 1 pF, and resets at once.
xron REG qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrop REG qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RUN, REG while the swing lasts
* set falls within a few us of a crystal stop, once the VSET side carries
* less than the comparator's trip, and RUN then closes the detector's
* bypasses again, since their delay line empties while RUN is low, and
* opens them through the delay once the swing is back. With them left open,
* VSET kept half of the lost swing in its 1.2 ms filter: after a 0.3 ms stop the swing
* came back 6% low at tt and was still 6% low 0.2 ms later; with RUN, 0.2%.
* The detector then comes back as at power-up, while the latch keeps REG,
* so the power-on sequence is not repeated. set's input devices are long,
* since set passes slowly through the threshold.
xun1 runb REG un1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xun2 un1 set VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1 runb REG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup2 runb set VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuin RUN runb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuip RUN runb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn qd q qs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqs qs NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* LVT for the same reason as xhr below
xqp qd q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcqd qd VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* long devices keep the crowbar current small while qd falls slowly
xdbn qdb qd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdbp qdb qd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbyn BYPASS qdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbyp BYPASS qdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.52 ps=2.52

* Power-on reset
* While hold is high, xrr holds q low, xrb holds qb high and arm
* keeps set away from the latch. hold is pinned to VDD until the supply
* detector trips and the supply has stopped rising, then falls at about
* 0.25 uA, a copy of IREF, through 1 pF, which releases the latch about
* 4 us later at tt. The hold-off therefore starts only once the supply and
* the bias are up, and lasts long enough for NB and the set-point replica
* to settle.
xrr q hold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb qb arm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supply detector
* xdn sees 0.6 of VDD against an LVT load, so ready rises at 0.81 V at ff_hot
* and 1.04 V at ss_cold. The ready inverter is ratioed towards low, since lvn
* sits between the rails while the supply is below a threshold.
* about 1 MOhm in all, 1.8 uA at 1.8 V
xrd1 VDD lvl VSS sky130_fd_pr__res_high_po w=0.35 l=400
xrd2 lvl VSS VSS sky130_fd_pr__res_high_po w=0.35 l=600
xdn lvn lvl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdl lvn VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn ready lvn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp ready lvn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold-off
* xhr is LVT, since a plain PMOS could not hold hold up against the sink
* below 0.9 V at ss_cold, and the reset then let go during slow ramps. It
* is narrow and long: at W=1 L=0.35 its leakage beat the sink at ff_hot
* and held the reset for good.
xhr hold ready VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 0.25 uA, against 1 pF
* A single W=0.42 L=20 device stops the transient's first step at ss_cold.
xhd hold NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch VDD hold sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* long devices keep the crowbar current small while hold falls slowly
xan arm hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap arm hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Supply ramp detector
* Holds hold at VDD while the supply still rises, until the latch first sets.
* xrs carries the current of the 5 pF on rs, C dVDD/dt, from 1 nA on a 10 ms
* ramp to 10 uA on a 1 us ramp. ramp stays high while that whole current
* exceeds the filter's (xrf, 10 pF), which holds about a quarter of it during
* the ramp. After the ramp both decay as C nVt/t, the sense from its 5 pF and
* the filter from its 10 pF, so the sense falls below the filter and the
* release follows the end of the ramp by a share of its length. ramp fell
* 0.2 to 1.8 us after a 1 us ramp, 11 to 16 us after 100 us and 0.37 to
* 0.81 ms after 10 ms at the five corners, and it was high from the start
* of every ramp, before the supply detector tripped.
xrs rs rs VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcrs rs VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrc2 ramp rs VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrf rf rf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xro ramp rf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrf1 rf VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrf2 rf VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* filter charge, a log-domain peak follower
* xrc3 feeds a quarter of the sense current into a copy of xrf (xq2) under
* a copy of the follower (xq1), so xq3 pulls rf up to xq2's level within a
* few nVt and lets it fall only through xrf. Returned to a diode on VDD
* instead, the capacitor dragged rf up by C dV/dt, 0.3 to 0.5 nA against
* 0.3 nA of signal on a 10 ms ramp, and at the hot corners ramp asserted
* only near 1 V, after the supply detector had tripped at 0.81 V.
xrc3 top rs VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq1 top top mid VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq2 mid mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq3 VDD top rf VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off device, twice xrc2's leakage, so that ramp rests low with no ramp
xrl rf VDD VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrq ramp q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrin ramp_n ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrip ramp_n ramp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold pinned while the ramp goes on and q is still low
xhp1 hp ramp_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp2 hold q hp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends amp_regulator
