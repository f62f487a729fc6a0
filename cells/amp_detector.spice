* AC-coupled detector of the XI swing between its two peaks, with its set-point replica

.subckt amp_detector VDD VSS XI VBD NB REG BYPASS VDET VSET

* Coupling and gate bias
* 30 pF against 13 MOhm puts about 2 nV/rtHz on dg at 100 kHz, since above
* the 400 Hz corner the network's noise falls as 1/(C sqrt(R)). VBD's own
* noise is filtered by the same corner. No DC current flows from the pin.
xcin1 dg XI sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin2 dg XI sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin3 dg XI sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin4 dg XI sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin5 dg XI sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin6 dg XI sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrb1 VBD nb1 VSS sky130_fd_pr__res_high_po w=0.35 l=1200
xrb2 nb1 nb2 VSS sky130_fd_pr__res_high_po w=0.35 l=1200
xrb3 nb2 nb3 VSS sky130_fd_pr__res_high_po w=0.35 l=1200
xrb4 nb3 nb4 VSS sky130_fd_pr__res_high_po w=0.35 l=1200
xrb5 nb4 nb5 VSS sky130_fd_pr__res_high_po w=0.35 l=1200
xrb6 nb5 nb6 VSS sky130_fd_pr__res_high_po w=0.35 l=1200
xrb7 nb6 nb7 VSS sky130_fd_pr__res_high_po w=0.35 l=1200
xrb8 nb7 nb8 VSS sky130_fd_pr__res_high_po w=0.35 l=1200
xrb9 nb8 nb9 VSS sky130_fd_pr__res_high_po w=0.35 l=1200
xrb10 nb9 nb10 VSS sky130_fd_pr__res_high_po w=0.35 l=1200
xrb11 nb10 dg VSS sky130_fd_pr__res_high_po w=0.35 l=1200
* power-up bypass of the 400 us network, 47 kOhm and transmission gates
* It stays closed for about 8 us after REG rises, while XI's DC level falls
* as the core turns class C, and holds dg near VBD meanwhile. Opened with
* REG, dg kept that step for the network's 400 us and the loop regulated at
* half the swing. XI's DC level settles through the core's 50 kOhm in a few
* us. The swing's current through the bypass loads XI, so the swing grows
* when the bypass opens, and VSET, which follows pk, keeps half that step
* against the replica for its 1.2 ms: 22 kOhm left 2.5 mV at tt with ESR
* 20 Ohm, 47 kOhm 1.0 mV. The slide current now holds dg further from VBD
* until the release, which the replica follows, since its gate is on dg's
* mean.
* A gate on both ends, so that the open path hangs no resistor on dg: the
* resistor alone, through the capacitor, would add several nV/rtHz there. The 20 pF
* on nbb keeps the swing on dg out of VBD, whose dip had moved VSET by 35 mV.
xbdp1 dg hold nbs VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbdn1 dg track nbs VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbb nbs nbb VSS sky130_fd_pr__res_high_po w=0.35 l=50
xcbb1 VSS nbb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcbb2 VSS nbb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcbb3 VSS nbb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcbb4 VSS nbb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcbb5 VSS nbb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcbb6 VSS nbb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbdp2 nbb hold vbb VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbdn2 nbb track vbb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nbb held near dg's level while the bypass is open, 2.4 MOhm
* Left floating, nbb and nbs sat near 0.07 V at 125 C, with 0.85 V across
* the open gate on dg, and the noise and supply benches read 301 pA/rtHz and
* 14.6% at ss_hot. The 23 pF on nbb keeps the follower's noise off nbs.
xrbh1 nbb nbh VSS sky130_fd_pr__res_high_po w=0.35 l=1200
xrbh2 nbh vbb VSS sky130_fd_pr__res_high_po w=0.35 l=1200
* bypass return, a follower copy of VBD
* While the bypass is closed, XI's DC level falls as the core turns class C,
* and its 30 pF pushes up to about 1 uA through the bypass. Returned into VBD
* itself, that held VBD and the set-point replica 35 to 50 mV low until the
* release, and VSET then sat that far from the replica. The follower takes
* the current instead. It stays on, because an idle follower would leave
* vbb to leakage and the macro's operating point to chance.
xbfa oa VBD ot VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbfb vbb vbb ot VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbfc oa oa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbfd vbb oa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA tail, and 20 uA more until the release
xbfs ot NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbfe ot track obs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbfk obs NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* REG delayed by 2.4 MOhm into about 12 pF, then squared up
xrd1 REG rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrd2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrd3 rd2 rdly VSS sky130_fd_pr__res_high_po w=0.35 l=500
xcd1 VSS rdly VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd2 VSS rdly VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd3 VSS rdly VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd4 VSS rdly VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* delay emptied while REG is low
* Through the resistor alone rdly kept most of its charge over a 5 us
* supply interruption, so the bypasses stayed open through the next start,
* VSET was never tied back to the replica, and the swing regulated at
* 0.97 Vpp (tt, ESR 20 Ohm). REG is low from the return of the supply until
* the latch sets, so every start begins with the bypasses closed. Long, for
* its leakage at ff_hot.
xrdi rdn REG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp rdn REG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdc rdly rdn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long inverter, to limit the crowbar current while rdly rises slowly
xin1 rq1 rdly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 rq1 rdly VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* three more stages, so that both halves of each gate open within a few ns
* With the slow edge of the long inverter, one half turned off first and the
* other, still on, clamped one peak of the swing on dg: the coupling capacitor
* lost 5 mV at tt and 16 mV at ss_cold at the release.
xin3 rq2 rq1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 rq2 rq1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xin4 track rq2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip4 track rq2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xin2 hold track VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 hold track VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* PMOS bias for the follower loads
* Every load is cascoded, from pbl 0.3 V below pb, and so is the sink, since
* pb follows VDD. A 1% change in the replica's current moves VSET by 0.3 mV,
* and 1 mV of VSET is 0.35% of the core current.
* large, since its noise reaches the loads through the cascode line
xnbp pbc NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbc pbl NB pbc VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpc pb pbl VSS sky130_fd_pr__res_high_po w=0.35 l=70
xpbp pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 20 pF on the cascode line, whose noise reaches VDET at ff_hot
xcpl1 VDD pbl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpl2 VDD pbl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpl3 VDD pbl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpl4 VDD pbl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpl5 VDD pbl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpl6 VDD pbl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pb low-pass for the loads, 10 MOhm and about 40 pF to VDD
* The loads copy pb up to 16 times over, and the NB sink's flicker noise on pb
* put 23 nV/rtHz on VDET. Above the 400 Hz corner the filter's own noise on
* pbf falls as 1/(C sqrt(R)); 2.2 MOhm and 9 pF still gave 8 nV on VDET.
xrpf1 pb pf1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrpf2 pf1 pf2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrpf3 pf2 pf3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrpf4 pf3 pf4 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrpf5 pf4 pf5 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrpf6 pf5 pf6 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrpf7 pf6 pf7 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrpf8 pf7 pf8 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrpf9 pf8 pf9 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrpf10 pf9 pbf VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xcpf1 VDD pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpf2 VDD pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpf3 VDD pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpf4 VDD pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpf5 VDD pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpf6 VDD pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpf7 VDD pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpf8 VDD pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpf9 VDD pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpf10 VDD pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpf11 VDD pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpf12 VDD pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* power-up bypass of the pb filter
xbpp pbf REG pb VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpn pbf BYPASS pb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Rectifier
* The follower pulls VDET down on each negative peak of XI, so VDET falls as
* the swing grows. 80 uA keeps its noise near 2 nV/rtHz.
* Wide, so that it stays in weak inversion at the peak current that refills
* the hold capacitor; a narrow one adds offset to the detected swing. Body on
* the source, so that VDD moves no threshold.
xpsf VSS dg VDET VDET sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1
xpl1 sq1 pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=148.6 ps=167.2
xpc1 VDET pbl sq1 VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=148.6 ps=167.2
* power-up charge of VDET, 40 uA more while REG is low
* VSET, charged through its bypass, must not rise faster than VDET, or the
* VSET side's current sets REG during the supply ramp, before any swing.
xpre1 sq3 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xpre2 VDET REG sq3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* hold, about 100 pF, on VDET itself
* 80 uA recharges it by 33 mV a cycle. A ripple resistor in series would add
* its own noise in full at 100 kHz (680 Ohm gave 3.5 nV/rtHz with its heads),
* and a low-pass below a few MHz would be a pole of the amplitude loop.
xch1 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch2 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch3 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch4 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch5 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch6 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch7 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch8 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch9 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch10 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch11 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch12 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch13 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch14 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch15 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch16 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch17 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Set-point replica
* Half the detector's follower at the same density, with no swing. The 20 uA
* that its loads add flows down through xrp, so VSET sits I*Rp below the
* detector's no-swing level, and the loop regulates where the swing takes
* VDET there. Through the bypass the replica's 40 uA charges the VSET
* filter in about 1 us at power-up.
* The replica's gate takes dg's mean through two 0.5 us sections, not VBD,
* so that every path from XI into the pair passes dg's bias network alike.
* A step of XI's DC level then moves VDET, pk and vsr together, and VSET,
* which is vsr below its filter's corner and pk above it, moves with them.
* On VBD, the step stayed on VSET for its filter's 1.2 ms and the swing
* dipped after a crystal restart. The filter lags dg by about 0.5 us, so
* at the release, while XI's DC level still slides, vsr is off dg's mean by
* that lag times the slide; 5 pF sections (1.7 us) left 4 mV at tt. The
* 24 MHz ripple on dga, about 2 mV, is filtered again by the VSET bypass's
* own resistance into 60 pF before the release freezes it.
xra1 dg da1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra2 da1 dga VSS sky130_fd_pr__res_high_po w=0.35 l=100
xca1 da1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xca2 dga VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xprep VSS dga sr sr sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9
xpl2 sq2 pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
xpc2 sr pbl sq2 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
* about 6.3 kOhm, 0.125 V at 20 uA, trimmed so that ESR 80 and 20 Ohm land
* inside 0.5 to 0.9 Vpp at every corner; 1 kOhm more since the regulator's
* smaller tail moved its regulated input by about 20 mV
xrp sr vsr VSS sky130_fd_pr__res_high_po w=1 l=18.1
xnrp vsr NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VSET low-pass, 20 MOhm and 60 pF, corner near 130 Hz
* The regulator passes VSET to the core at about 6 mS, so VSET must stay
* near 1.5 nV/rtHz at 100 kHz. Above the corner the resistor's noise on VSET
* falls as 1/(C sqrt(R)); 30 pF left 9 pA/rtHz at the core at ff_hot. The
* capacitor goes to pk, not to VSS, so that above the corner VSET follows
* the positive peak of dg.
xrs1 vsr ns1 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs2 ns1 ns2 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs3 ns2 ns3 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs4 ns3 ns4 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs5 ns4 ns5 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs6 ns5 ns6 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs7 ns6 ns7 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs8 ns7 ns8 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs9 ns8 ns9 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs10 ns9 ns10 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs11 ns10 ns11 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs12 ns11 ns12 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs13 ns12 ns13 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs14 ns13 ns14 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs15 ns14 ns15 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs16 ns15 ns16 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs17 ns16 ns17 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs18 ns17 ns18 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs19 ns18 ns19 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs20 ns19 ns20 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs21 ns20 ns21 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs22 ns21 ns22 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs23 ns22 ns23 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs24 ns23 ns24 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs25 ns24 ns25 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs26 ns25 ns26 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs27 ns26 ns27 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs28 ns27 ns28 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs29 ns28 ns29 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs30 ns29 ns30 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs31 ns30 ns31 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs32 ns31 ns32 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs33 ns32 ns33 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs34 ns33 ns34 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs35 ns34 ns35 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs36 ns35 ns36 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs37 ns36 ns37 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs38 ns37 ns38 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs39 ns38 ns39 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs40 ns39 VSET VSS sky130_fd_pr__res_high_po w=0.35 l=540
* Positive peak of dg, AC-coupled into VSET
* VDET follows the negative peak of dg, so it also follows XI's DC level,
* which moves with the core current in class C. That path alone had a loop
* gain near 1.2 with the sign of positive feedback between 0.4 and 30 kHz,
* and left the real crystal's loop with no margin. VSET now moves with dg's
* positive peak above 130 Hz, so XI's DC level and the gate-bias noise
* cancel in the pair and the swing counts twice. VSET's DC level still comes
* from the replica.
xnsf VDD dg pk pk sky130_fd_pr__nfet_01v8_lvt w=960 l=0.5 nf=96 ad=139.2 as=142.1 pd=987.8 ps=1008.4
* 60 uA sink, large for flicker noise
* 120 uA before the regulator's tail was cut in regulation; with the pair's
* lower transconductance the follower's noise at half the current costs
* less than it did, and its 60 uA come off the supply current.
xnsk pk NB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=8 nf=6 ad=6.96 as=8.12 pd=49.74 ps=58.05
* hold, about 100 pF
xpkc1 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc2 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc3 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc4 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc5 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc6 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc7 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc8 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc9 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc10 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc11 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc12 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc13 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc14 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc15 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc16 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpkc17 VSS pk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xck1 VSET pk sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xck2 VSET pk sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xck3 VSET pk sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xck4 VSET pk sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xck5 VSET pk sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xck6 VSET pk sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xck7 VSET pk sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xck8 VSET pk sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xck9 VSET pk sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xck10 VSET pk sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xck11 VSET pk sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xck12 VSET pk sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* start-up bypass, a transmission gate released with dg's, about 8 us after
* REG rises. Released with REG, VSET kept the rise of pk that follows while
* the swing and XI's DC level settle, and the loop regulated at 0.44 Vpp.
* Released together, the step that the release puts on dg (the bypass's load
* goes, and XI's DC level moves) reaches VDET and, through pk, VSET alike,
* so the swing holds. VSET then sits a few mV from vsr and comes back
* through its filter over about a millisecond.
xsw VSET hold vsr VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn VSET track vsr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends amp_detector
