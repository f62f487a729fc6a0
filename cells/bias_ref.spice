* Reference current to the sink gate line NB and the detector bias line VBD

.subckt bias_ref VDD VSS IREF BYPASS NB VBD

* IREF diode, 10 uA; a W=2 L=4 sink on NB copies 5 uA
* The pin sits at the diode's VGS, 0.8 to 0.85 V, so a PMOS reference source
* on the chip keeps its headroom at 1.62 V.
xnr IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NB low-pass, 2.4 MOhm and 27 pF, corner near 2.5 kHz
* Above the corner the resistor's own noise on NB falls as 1/(C sqrt(R)),
* so R is large; at 100 kHz NB's noise reaches the core about 22 times.
xrf1 IREF nf1 VSS sky130_fd_pr__res_high_po w=0.35 l=240
xrf2 nf1 nf2 VSS sky130_fd_pr__res_high_po w=0.35 l=240
xrf3 nf2 nf3 VSS sky130_fd_pr__res_high_po w=0.35 l=240
xrf4 nf3 nf4 VSS sky130_fd_pr__res_high_po w=0.35 l=240
xrf5 nf4 nf5 VSS sky130_fd_pr__res_high_po w=0.35 l=240
xrf6 nf5 nf6 VSS sky130_fd_pr__res_high_po w=0.35 l=240
xrf7 nf6 nf7 VSS sky130_fd_pr__res_high_po w=0.35 l=240
xrf8 nf7 nf8 VSS sky130_fd_pr__res_high_po w=0.35 l=240
xrf9 nf8 nf9 VSS sky130_fd_pr__res_high_po w=0.35 l=240
xrf10 nf9 NB VSS sky130_fd_pr__res_high_po w=0.35 l=240
* LVT gate capacitors stay inverted with NB at 0.55 V
xcf1 VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf2 VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf3 VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf4 VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf5 VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf6 VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf7 VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf8 VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Start-up bypass, closed until about 4 us after the amplitude loop first
* regulates (BYPASS is released late, see amp_regulator)
* A transmission gate of LVT devices: a lone NMOS with 0.77 V of VGS was
* 470 kOhm at ss_cold. Both halves have 0.75 V or more at every corner.
* The PMOS sits in its own well on IREF, so it has no body effect and its
* junctions never clamp the diode while VDD is still below it.
xswn IREF BYPASS NB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp IREF bypass_n NB IREF sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbin bypass_n BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbip bypass_n BYPASS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.52 ps=2.52

* Start-up charge of the NB line
* IREF alone takes about 5 us to charge the 75 pF of NB filter and sink
* gates, so the core current arrived after the supply ramp and drove XO to
* VDD in 0.5 us, which lifted the off bank plates above 2 V. While the
* bypass is closed, xkp adds 100 to 200 uA until a copy of the diode (xks)
* carries what 200 kOhm from VDD gives at the inverter's threshold, 3.5 to
* 6 uA. That is always less than IREF, so the kick stops 20 to 40 mV below
* the diode's level and IREF settles the rest. xke's well is on its source,
* so that its drain junction never clamps the diode while VDD is below it.
xks kn IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkr kr kn VSS sky130_fd_pr__res_high_po w=0.35 l=207
xkg kr bypass_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkin kick_n kn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkip kick_n kn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp ke kick_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xke IREF bypass_n ke ke sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ke held at VDD once the bypass has opened
* Left floating between two off devices, ke took its level from leakage,
* which moved with the supply at 125 C, and mirror_supply read 9.3% at ss_hot.
* Gated by BYPASS, since while xke conducts a pull-up here adds to IREF: held
* always on, it left NB 18 mV high after the release.
xkh ke BYPASS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Detector bias line
* vbi is a follower's source lifted by a mirrored 10 uA through xrx, so it
* tracks the reference diode less one LVT VGS plus about 0.5 V, the level
* that the detector and regulator ranges are built around. The current
* through xrx is a copy, so the IREF pin carries no level shift.
* copy of IREF, cascoded so that its drain does not follow VDD
* Same size as xnr, since a longer copy carries another current.
xnm pc NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmc pm IREF pc VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* long PMOS pair, since VDD moves the output's VSD by 0.36 V
xpm pm pm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo vbi pm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* level shift, about 53 kOhm, trimmed so that VBD stays within 8 mV of
* the first cut's level at the five corners
xrx vbi vsf VSS sky130_fd_pr__res_high_po w=0.35 l=54.8
* follower at 10 uA: the 20 uA sink takes xrx's current too
xsf VDD IREF vsf VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsfs vsf NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBD low-pass, 230 kOhm and 10 pF, corner near 55 kHz
* The mirrored branch puts about 160 nV/rtHz on vbi at 100 kHz (the copy's
* and the PMOS pair's noise through xrx), against 53 for the first cut's
* pin follower. R stays small because the detector's gate bias string
* returns a few nA of rectified current to VBD at full swing: through
* 1.9 MOhm that moved VBD, and so VSET against the replica, by 8 mV. C stays
* small because vbi charges it through 58 kOhm at power-up: with 34 pF VBD
* was still rising when the detector froze VSET.
xrv vbi VBD VSS sky130_fd_pr__res_high_po w=0.35 l=240
xcv1 VSS VBD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcv2 VSS VBD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcv3 VSS VBD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* start-up bypass, with NB's
xsvn vbi BYPASS VBD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsvp vbi bypass_n VBD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias_ref
