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
* A 1/36 copy of the VSET side's current against 2.5 uA trips once that side
* carries 90 uA. In regulation it carries 53 to 117 of the 120 uA of tail. With no swing and a supply near 1 V it carries up to a fifth at
* ff_hot, and a trip at 50 uA set REG there on slow ramps.
* The sense diode is wide so that its VSG stays near 0.7 V at ss_cold and
* the VSET side keeps 0.2 V of VDS at 1.62 V; at W=20 it fell into triode
* and the regulated current moved 4.5% over the supply range.
xps sense sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xpc set sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=5.78 ps=5.78
xcs set NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* bypasses again through their delay line. With them left open, VSET kept
* half of the lost swing in its 1.2 ms filter: after a 0.3 ms stop the swing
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
* xrs carries the current of the 5 pF on rs, C dVDD/dt, and a quarter of it
* charges a log-domain filter (xrf, 10 pF) whose diode current falls back only
* slowly once the ramp ends. ramp stays high while the whole sense current
* exceeds the filter's. After the ramp both decay as C nVt/t, the sense twice
* as fast, so the release follows the end of the ramp by a share of its
* length: 0.4 to 1.6 us after a 1 us ramp, 42 to 53 us after 1 ms. A fixed
* threshold current would let go about 40 us late after every ramp, fast
* ones included, since the sense node must still move by nVt.
xrs rs rs VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcrs rs VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrc1 rf rs VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc2 ramp rs VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrf rf rf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xro ramp rf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The filter capacitor returns to rr, a diode fed from VDD that comes up at
* a few tenths of a volt and drags rf up with it. Charged from zero by a few
* nA, rf was still far below its level at the end of slow ramps. Returned
* to NB, it drew the filter's decay current through NB's 2.4 MOhm after the
* release and left NB 8.6 mV off the diode at tt.
xrr1 VDD rr1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrr2 rr1 rr VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrd rr rr VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrf1 rf rr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrf2 rf rr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* off device, twice xrc2's leakage, so that ramp rests low with no ramp
xrl rf VDD VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrq ramp q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrin ramp_n ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrip ramp_n ramp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold pinned while the ramp goes on and q is still low
xhp1 hp ramp_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp2 hold q hp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends amp_regulator
