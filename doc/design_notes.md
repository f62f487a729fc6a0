# Design notes

Each entry is a failure met while designing the first cut, with its cause and
the fix. Figures are from schematic runs of the benches named.

## Mirror

**Super-transistor loop latched at the wrong state.** The first input loop
drove xp3's gate from a PMOS common-source stage whose gate sat on IIN through
an NMOS follower. With a wide xpa the loop had a second stable state with IIN
at VDD, xp3 off and the gate line at VSS, and the operating point found it.
The follower only works when xpa's VSG is larger than the follower's VGS, so
xpa is now dense (W=0.7, L=1) and IIN sits at VDD - (VSG(xpa) - VGS(xnf)).

**Input loops at 12 to 30 degrees at the start-up current.** The v7 node was a
high-impedance pole inside both input loops. A 0.2 pF MIM on v7 and a MOS
capacitor on the gate line (now about 3.5 pF) brought the worst margin to
50 degrees at ss_cold (`mirror_loops`).

**Mirror ratio and supply error at ff_hot.** IIN sits only 0.2 V below VDD at
ff_hot, so xp1 and xp2 work at the edge of triode, where a few millivolts of
difference in their VSD moved the output by a percent. The first output loop
only held n3 at a level set from v7, which drifted with the supply. The
super-cascode's booster now compares n3 with IIN itself, so xp2 always sees
xp1's VSD, and the mirror alone moves 0.25% at most over the supply range.

**Booster without gain at the corners.** At ff_hot and the floor current the
cascode xp10 conducts with its gate above its source, so n9 sat within 0.15 V
of VDD and the booster's loads went into triode. At ss_cold and 1 mA n9 had to
reach 0.45 V, below the booster's tail. Wide L=1 loads, a dense pair and
xp10 at W=800, L=0.35 fit both.

**Booster loop at 31 degrees.** Enlarging the booster pair for flicker noise
put 2 pF of gate on n3 and lowered that pole. 2 pF of MIM on n9 makes n9 the
dominant pole again (80 degrees).

**Booster at its floor at sf_cold** (open, `make crossings`). With slow NMOS
and fast PMOS at -40 C and 1.62 V, IIN sits 0.55 V below VDD, the booster
pair's VGS is 0.75 V, so its tail sits at 0.33 V, and xp10 needs about 0.71 V
of VSG even at 360 uA of output. n9 then rests 0.05 to 0.07 V above the tail,
the pair's driven side is in triode, and n3 stands 38 mV above IIN at 360 uA
(the regulated range is covered, not only the 1 mA start-up current). An
operating point of the mirror alone (mirror_loops deck, outside CI) with
xp10's body on its source instead of VDD lifted n9 to 0.46 V and brought n3
within 14 mV of IIN at 360 uA, still short of saturation. A booster with a
PMOS pair, whose output can swing low, would fit, and means redrawing the
mirror. Not built.

## Pin load

**Varactor pin load voids every run.** The fixed load was first a bank of
sky130_fd_pr__cap_var_lvt, chosen because it does not follow the MIM corner.
Its model evaluates log(cosh()) of a node voltage, and during the operating
point of the macro that argument reaches several hundred, so ngspice prints
"out of range for cosh" on every rneg and bank run, which voids them. It also
doubled the osc run time. The fixed load is MIM now, and the bank was sized
again with both parts moving together (see the bank step in
`signoff/pending`).

## Noise

**73 pA/rtHz at the first noise run.** The regulator pair (W=20, L=1) gave
56 pA alone through flicker noise, and the small NB sinks added 10 to 16 pA
each. The pair is now 400 um2 per side, the sinks are long and large, and the
NB filter resistor is 2.4 MOhm, since above its corner the resistor's noise
on NB falls as 1/(C sqrt(R)).

## Supply rejection

**8 to 11% change of the core current over 1.62 to 1.98 V.** The supply bench
holds VDET, so VSET must hold to about a millivolt. Three things moved it:
the PMOS followers of the detector and replica had their body on VDD, so
their threshold followed the supply; the current that set VBD came from a
PMOS source whose drain followed VDD; and the replica's PMOS loads were
plain. The followers now have their body on their source, the IREF current
itself flows through the resistor that sets the levels, and every load is
cascoded.

**4.5% at ss_cold and 1.0% at ff_hot with each corner's own regulated
point** (`mirror_supply` at the five corners, limit 0.5%). Once the bench held
each corner's regulated current, three attempts, each run with the bench
deck at every corner:

1. The regulator's sense diode (W=20) took 0.93 V of VSG at ss_cold and
   left the VSET side of the pair with 80 mV of VDS at 1.62 V: in triode,
   its current rose with the supply and steered the IIN side. At W=80 the
   pair keeps 0.2 V; ss_cold fell to 0.31%, but ss_hot rose to 0.78% and
   ff_hot to 1.17%.
2. IIN's VSD moved by 42 mV over the supply range, because the input
   super-transistor's follower (xnf) had its body on VSS while its source
   rises with VDD. With the body on the source (isolated p-well), IIN
   tracks VDD within 2 mV: 0.43% ss_cold, 0.38% ss_hot, 0.05% ff_cold,
   0.69% ff_hot. But xnf's VGS fell by about 0.1 V, IIN sat that much
   lower, and at the 5 uA floor at ss_hot and ff_hot the FVF device lost
   its VSD: `mirror_loops` found no gain in the v7 loop. A narrower xnf
   gives the VGS back: at W=2, 0.69% ss_cold and 0.70% ff_hot; at W=6,
   0.54% ss_cold and 0.65% ff_hot, with every loop above 49 degrees. Sense
   diodes of W=40 and 60 (with W=20 followers) traded ss_cold against
   ff_hot (1.08 and 0.62% at ss_cold, 0.61 and 0.65% at ff_hot).
3. At ff_hot the pair's IIN side grows 0.57% against the VSET side: the two
   carry unequal currents at regulation and so differ in relative output
   conductance, and the tail (W/L 9 at NB's 0.39 V overdrive) sits at the
   edge of saturation with 0.34 V of VDS and adds 0.24%. A pair at L=2
   (W=800) gave 0.57% at ff_hot, still a miss, for four times the gate
   load on VDET; it was not kept.

Attempts 1 and 2 are kept, with the sense diode at W=80 and xnf at W=6.
The row stays open at 0.65% (ff_hot) and 0.54% (ss_cold). The fix left is
a tail with lower overdrive, which means a wider NB reference and every NB
sink resized with it.

The bench was then changed to hold the control at 40, 100, 200 and 360 uA of
core current in turn, which covers every corner's regulated point at both
ESRs (R20), and to report the worst. With that bench the same circuit read
0.84% at ff_hot (at 100 uA) and 0.68% at ss_cold.

4. A diagnosis at ff_hot and 100 uA split the 0.84%: the pair's split moved
   0.7% while the tail moved 0.27%. Its two sides carry 14 and 170 uA, so
   they sit at different inversion levels, and the same DIBL shift of their
   common VDS moves their currents by different fractions. Cascodes on both
   drains hold the pair's VDS. With their gate at VBD the pair fell into
   triode (2.3% at ff_hot). With the gate at a copy of the pair's source
   level plus a regular-VT diode (`amp_regulator`, xcr and xcd), the five
   corners read 0.42% (ff_hot), 0.48% (ss_cold) and 0.49% (ff_cold), the
   worst at 40 or 100 uA (`mirror_supply`, schematic, before the detector
   and bias changes of R15 to R18 were merged). Matching the FVF bias
   sink's length to the return sink xnc's had no effect (0.84%).

## Negative resistance

**321 Ohm at ff_hot.** The core at L=0.15 had a gds of a ninth of its gm at
1 mA, and the regulator pair, strongly inverted, steered only 130 of its
185 uA into IIN at start-up. The core is now W=240, L=0.25 and the pair works
in weak inversion; ff_hot gives about 540 Ohm.

## Amplitude loop

**1.3 Vpp at ESR 20 Ohm.** Two causes. The degenerated pair in strong
inversion needed 0.3 V at its input to move the tail from the ESR 80 point to
the ESR 20 point, and the detector's narrow follower added 0.3 V of offset at
the peak current that refills its hold capacitor, so the detector moved only
0.17 V for a 0.48 V swing. The pair is now undegenerated at W/L=400 in weak
inversion, the follower is W=20, and the set-point resistor was trimmed.

**VSET filter too noisy for a steep regulator.** Once the pair steered in
weak inversion it passed VSET to the core at about 6 mS, and the 1.6 MOhm,
17 pF filter left 9 nV/rtHz on VSET at 100 kHz, 57 pA/rtHz at the core. A
second RC section made it worse, because the last section's own resistor
was filtered only by its own, smaller capacitor. Above its corner the
filter's noise falls as 1/(C sqrt(R)), so it is now 20 MOhm and 30 pF.

**VSET left low by a slow precharge.** Through its bypass the filter is
charged by what the replica can spare, about its own current, and with 5 uA
VSET was still 0.3 V low when REG set; the loop then regulated against it for
the rest of the run, since the filter's time constant is 0.6 ms. The replica
now runs at 40 uA, sixteen times the detector's follower at the same
density.

**REG set during the supply ramp.** Once VSET charged quickly, it rose faster
than VDET, whose 2.5 uA charges 8 pF, and the VSET side's current set REG
before any swing, leaving VSET at half its level. The detector now gets 10 uA
more while REG is low, and REG cannot set until a weak PMOS has charged
3.4 pF, 3 to 6 us after the supply, when both filters have settled.

**Averages from device probes.** The core's `@m[id]` averaged 459 uA over a
cycle while the current through its drain terminal averaged 263 uA, because
the probe is the channel current of a device that swings below its source. No
bench averages a device probe.

## Pin load and bank after the detector change

**Code 0 at 7.5 pF at ss_cold.** The quiet detector's positive-peak follower
loads XI, and with the bank bench at 40 uA the effective load at code 0 rose
from 6.80 to 7.53 pF. The fixed pin load went from 11.6 to 10.5 pF (plates of
18 um) and the bank units from 11.8 to 12.0 um, which gave back code 63 at
ff_hot and 360 uA (12.80 pF with the old units, 13.09 pF with the new), with
code 0 at ss_hot at 6.95 pF (`bank`, schematic bank, extracted core). The
step row, already out of reach, reads 0.194 pF at ss_cold in the clean-clone CI run.

**Code 63 at 12.98 pF at ff_hot after the core's 50 kOhm bias** (`bank`,
360 uA). Code 0 is highest with the core at 40 uA and code 63 lowest at
360 uA, where the core takes 0.72 pF off code 63 at ff_hot. At ss_hot and
40 uA, code 0 sees on XI the fixed 11.88 pF, the detector's 2.72 pF and the
squarer's 0.08 pF, on XO the mirror's 0.32 pF, and on each pin 0.21 pF from
the off bank, of which the switches give 0.145 pF and the plate strings
0.07 pF. The off bank is the only part of code 0 besides the fixed load
that the bank and pin-load cells set, and it is small. Switches of twice
the width took the bank's loss at code 63 from 20 to 10 uS per pin and
raised code 63 at ff_hot by 0.04 pF, but code 0 there by 0.07 pF, so the
switches stay. Capacitance moved from the fixed load into the units
instead, each trial first on the bank deck cut down to codes 0 and 63 with
VDET held at the bench's levels:

| Attempt | Unit, pin plate | Code 63 at ff_hot | Code 0 at ss_hot | Largest step |
|---|---|---|---|---|
| before | 12.0 um, 18.0 um | 12.98 pF | 6.92 pF | 0.197 pF (ss_cold) |
| 1 | 12.12 um, 17.95 um | 13.12 pF | 6.89 pF | not run (about 0.201 pF by area) |
| 2 | 12.15 um, 17.9 um | 13.13 pF | 6.86 pF | 0.203 pF (ss_cold) |

Attempt 2 is kept, since it leaves about the same margin at both ends. The
`bank` bench at the five corners reads code 63 at least 13.13 pF (ff_hot)
and code 0 at most 6.86 pF (ss_hot). The step grows with the unit area, by
2.5%. At the ss_rc_low crossing (ss devices, low capacitors) code 63 reads
12.98 pF, still 0.02 pF short.

## Detector noise (R15)

**606 pA/rtHz at tt with the detector in the noise bench.** Once the bench
kept the detector in circuit, its 1.2 MOhm gate bias against 1 pF
dominated. The coupling is now 30 pF with 13 MOhm, the follower runs at
80 uA (W=640) with about 100 pF of hold on VDET and no ripple resistor.

**38 pA/rtHz at tt from the follower's load bias.** Filtering pb at
2.2 MOhm and 9 pF left the filter resistor's own noise in front. It is
10 MOhm and 40 pF now.

**NB-sink noise through the load cascode.** The follower's load sat at the
edge of triode, with 0.19 V between pb and pbl. xrpc went from l=42 to l=70.

**0.32 Vpp at tt, ESR 80, with the gate-bias bypass opened at REG.** XI's DC
level falls 0.15 to 0.3 V as the core turns class C, and that step stayed
on dg for the network's 400 us. The bypass now opens about 25 us after REG.

**VSET moved 35 mV by the swing on dg.** Through the closed bypass the swing
reached VBD. 22 kOhm with 20 pF on nbb keeps it out, and a gate at each end
of the bypass keeps the open path off dg.

## Amplitude loop margin

**Envelope-only margin of 94 degrees against 22 degrees in a transient** (tt).
A set-point step in the scaled-crystal circuit overshot by 54%. XI's DC level
moves with the core current, and an AC-coupled detector with a low corner
passes it to VDET with a loop gain near 1.2 of positive sign between 0.4 and
30 kHz. The `amp_loop` bench now measures that path, and the detector couples
XI's positive peak into VSET, so that the DC level cancels in the pair. See
`doc/amp_loop.md`.

**Forced-current runs not settled after 10 us at ss_hot.** A 5 kOhm bench
switch across the core's bias resistor holds XI's DC level for the first 3 us.

## Power-up and bias (R16, R17, R18)

**No operating point at 0 V** (`power_up`, ss_cold). The bench starts from
0 V with `uic`, and steps are capped at 25 ns, because 2 us steps flipped the
latch at the reset's release edge.

**Supply detector read high below 0.6 V.** With a plain PMOS load it did; an
LVT load and an inverter ratioed towards low fixed it.

**Reset pull-up.** A plain PMOS failed below 0.9 V at ss_cold, and REG set at
0.86 V on the 1 ms ramp. An LVT one at W=1, L=0.35 leaked past the sink at
ff_hot and never released. It is an LVT at W=0.42, L=2.

**IREF diode clamped with VDD at 0.** A PMOS junction on IREF conducted. That
PMOS, the NB bypass's, has its own well tied to IREF.

**Off plates at 2.04 V at tt with IREF ramped along.** The 75 pF NB line
charged in about 5 us, so the core current arrived after VDD had settled,
while XI still lagged XO through 200 kOhm and 22 pF. A kick that charges NB
at power-up, and stops where a copy of the diode carries less than IREF,
brought tt to 1.88 V.

**VBD noise and level.** With the copy's gate on the diode, VBD carried
264 nV/rtHz. The gate is on NB now, with a filter. At 1.9 MOhm the filter let
a few nA of rectified detector current move VSET by 8 mV, and at 34 pF VBD
settled too slowly. It is 230 kOhm and 10 pF.

**VSET frozen mid-transient.** VSET's bypass opened on REG, during the
amplitude step that REG itself causes, and froze 5 to 7 mV off. It is
released with the gate-bias bypass now.

**Detector released after the osc window.** The detector's gate-bias and
VSET bypasses opened about 25 us after REG, so at the end of the 25 us osc
window they were still closed and VSET was tied to the replica. A 60 us run
at tt (the osc deck with its window moved, outside CI) showed why an earlier
release did not simply work: while the bypass was closed, XI's DC level kept
falling as the core turned class C (0.73 V to 0.47 V over 30 us, through the
core's 200 kOhm bias resistor), and its 30 pF pushed that slide through the
bypass into VBD, which sat 35 to 58 mV low and took the set-point replica
with it. After the release VSET sat 46 mV from the replica. Four attempts,
each a 60 us run at tt and then the osc bench at the five corners:

| Attempt | Change | VSET less replica at the end of the window |
|---|---|---|
| 1 | release 9 us after REG, bypass returned into a follower copy of VBD (5 uA), core 200 kOhm | 33 mV at tt; VBD now steady, but XI's DC slide continued after the release |
| 2 | as 1, core bias resistor 50 kOhm, so XI's DC level settles before the release | 1.3 to 20 mV over the corners and both ESRs, amplitude unchanged by the release |
| 3 | as 2, bypass resistor 220 kOhm instead of 22 kOhm, to take its load off XI | dg held 90 mV below VBD by the slide current, 0.46 Vpp at tt; dropped |
| 4 | as 2, release 8 us after REG, for margin at ss_hot | 4.7 to 11 mV at ESR 80 Ohm over the five corners (osc bench, schematic) |
| 5 | as 4, the release gates squared up by three more inverters, so that they switch within a few ns instead of about 0.5 us | 0.008 to 7.95 mV over the five corners and both ESRs, 5 of 10 above 3 mV (osc bench, schematic) |
| 6 | as 5, the 22 kOhm path split into two 44 kOhm halves, released on the next rising and the next falling crossing of dg | 0.79 to 6.25 mV over the five corners and both ESRs, 4 of 10 above 3 mV (osc bench, schematic, 0.5 ns steps); the capacitor's step is gone, XI's DC slide after the release is not; not kept |

**Bypass return slow at power-up** (`power_up`, fs_hot in `make crossings`).
With a 5 uA tail the follower slewed its 50 pF load at 0.1 V/us, so on the
10 us ramp dg came up late, VDET trailed VSET and REG set with no crystal.
The follower gets 20 uA more until the release: REG then stayed under
0.2 mV there.

What remains is a step at the release itself: the bypass's 22 kOhm loads the
swing through the 30 pF (by a hand estimate, about a quarter of the
crystal's own loss at 0.6 Vpp), so removing it moves XI's DC level and the swing on dg. The step
reaches VDET and, through pk, VSET alike, so the swing at tt read 0.619 Vpp
just before the release and 0.619 Vpp 40 us after it. VSET then departs from
the replica by that step and returns through its 1.2 ms filter, while dg
returns to VBD through 400 us. The `settled_vset` row reads that departure
and stays listed as unmet. The release step's effect on the swing over the
following millisecond was estimated (under a fifth of the step), not run.

**Release step on dg** (R17, `settled_vset`). We took the osc deck to 60 us
(outside CI) at tt with ESR 80 Ohm and at ss_cold with ESR 20 Ohm, and
averaged dg, XI, pk and VSET over whole cycles around the release. At tt
the step came almost entirely within the release edge, and under 1 mV
followed it over the next 40 us. The steps across the release:

| Run | dg less VBD | Coupling capacitor (dg less XI) | XI's DC level | VSET less replica at 60 us |
|---|---|---|---|---|
| tt, ESR 80, attempt 4 | -12 mV | -5.3 mV during the 0.5 us edge | -6.4 mV | -7.7 mV |
| ss_cold, ESR 20, attempt 4 | -35 mV | -16.5 mV | -20 mV | -17.7 mV |
| tt, ESR 80, attempt 5 | -7 mV | -2.3 mV | -6.5 mV | -5.3 mV |
| ss_cold, ESR 20, attempt 5 | -15 mV | +2.5 mV | -19 mV, most of it in the 2 us after the edge | -4.0 mV |

With the slow edge the capacitor lost charge through the half of the gate
that stayed on, which is what attempt 5 removed. Two causes remain. First, a
sharp release leaves the capacitor at the voltage it has at that instant, and
with about 13 uA of the swing in the 22 kOhm (tt) that voltage ripples by
2.8 mV either way over a cycle, so the step now depends on the phase of the
release and changes sign between corners. Second, XI's DC level falls when
the bypass's load goes, because the core needs less current for the same
swing, and at ss_cold it was still sliding when the bypass opened.

Releasing the VSET bypass a few us after dg's would start the figure from
zero, but it was not built. Until VSET is released, the loop holds VDET,
which carries dg's step, against the replica, so the swing moves by the
whole step and comes back only as dg and VSET settle over the next
millisecond. With the common release it moves by under a fifth of the step.
The next candidate is the 22 kOhm path split into two equal halves, one
released on a rising and one on a falling crossing of XI. The ripple has
opposite signs at the two crossings for any threshold, so the two errors
cancel. A bypass whose far end carries the swing would take both the ripple
and the load step away.

**Split release** (attempt 6, not kept). Each half of the bypass had its
own gate on dg, held closed after track fell by a standard-cell flip-flop
until it sampled track on an edge of a small squarer on dg: one half opened
on the next rising crossing and the other on the next falling one. A reset
from track delayed by about 0.4 us opened both halves with no swing and
gave a static operating point a single flip-flop state (without it one
`mirror_noise` point landed at 69.2 uA against 70). In the 60 us deck the
capacitor's step fell to 1 or 2 mV, and XI's DC level then kept falling
for several us after the bypass's load went (3.9 mV, then 5.2 mV more at
tt, ESR 80; 7.2 mV, then 10.1 mV more at ff_cold, ESR 20), taking dg, pk and
VSET along. The osc bench (schematic, 0.5 ns steps) read:

| ESR | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 80 Ohm | 3.05 mV | 0.79 mV | 1.25 mV | 2.56 mV | 3.86 mV |
| 20 Ohm | 2.89 mV | 6.25 mV | 2.12 mV | 3.16 mV | 2.59 mV |

`mirror_noise` (45.6 and 49.6 pA/rtHz at tt and ff_hot), `power_up` and
`amp_loop` at tt were unchanged. The split takes the release's phase out of
the figure but leaves the slide, which is now the larger part, and it puts
two flip-flops and a squarer on the detector's most sensitive node, so it
was not kept. Only a bypass whose far end carries the swing, so that it
draws no swing current, would remove the slide. Not built. Releasing VSET a
few us after dg would leave little of the window at ss_hot, where REG
rises at 10.7 us.

**Slow ramps set REG early.** The osc deck with a 100 us supply ramp and a
125 us window at ff_hot (outside CI) set REG at 44 us with VDD near 0.87 V,
and `power_up` at ff_hot failed on its 100 us and 1 ms ramps. The supply
detector tripped at 0.83 V there, and below about 1 V the pair's no-swing
margin is small: the VSET side carried 22% of the tail with no swing, while
the latch was set at 28%. The set comparator's PMOS copy is now 2.2 um wide,
so the latch sets only when the VSET side carries half of the tail, which it
does in regulation (two thirds or more) but not with no swing. With that
and the follower's start-up current (below), `power_up` read REG under
0.4 mV on every ramp at the five corners and at the hot crossings.

A supply detector at half of VDD (trip at 1.06 V at ff_hot) was tried with
it and taken out again: with the rest unchanged, the noise and supply benches
read 270 pA/rtHz and 23.6% at ss_hot. The operating points of those runs
matched to 0.1 mV everywhere but lvl, so the cause was not found; the
benches at 125 C also moved with two floating nodes (see nbb and ke below),
and that sensitivity is not understood yet.

**Floating nodes at 125 C** (`mirror_noise`, `mirror_supply`, ss_hot). In
regulation the detector's nbb and nbs (between the open bypass gates) and
the kick node ke in `bias_ref` (between two off PMOS devices) took their
levels from leakage. nbb sat at 0.07 V, with 0.85 V across the open gate on
dg. Without a 2.4 MOhm path from nbb to the follower the benches read
301 pA/rtHz and 14.6% at ss_hot, and without a weak pull-up on ke 9.3%.
Both are in now. The first pull-up on ke was always on, and while the bypass
conducts it fed IREF through xke: NB then sat 18 mV high after the release
and the supply current at tt read 987 uA. It is gated by BYPASS now (880 uA).
`mirror_supply` still lands single steps on another operating point, and
in the CI run of that state `amp_loop` found no static operating point at
ss_cold for ESR 20 Ohm, which it had found before; both are listed in
`signoff/pending` and not traced yet.

**Slow ramps left the bias behind.** With that reset, the osc deck with a
100 us ramp at ff_hot (outside CI, with the detector and core changes of R17)
set REG at 62 us, with VDD at 1.23 V and IREF at 6.2 uA. REG was right there,
since the crystal does swing, but BYPASS followed it and the NB filter then
lagged the rest of the IREF ramp: at 125 us NB was 53 mV from the diode, VSET
67 mV from the replica, and XI at 0.492 Vpp. No supply level below 1.62 V
marks the end of the ramp at every corner, so the reset now waits for the
ramp itself to end.

A ramp detector in `amp_regulator` keeps hold at VDD while the supply still
rises, and only until the latch first sets, so that ripple or a supply step
in regulation can never reset the latch. A PMOS diode (xrs) carries the
current of 5 pF, C dVDD/dt, and a quarter of it charges a log-domain filter,
an NMOS diode with 10 pF on its gate. The detector holds while the whole
sense current exceeds the filter's. After the ramp both decay as C nVt/t, the
sense twice as fast, so the release follows the end of the ramp by a share of
its length. A fixed threshold, as first proposed (C dVDD/dt against a copy of
IREF of a few nA), was not built: by a hand estimate its sense node needs
C nVt/I, about 40 us at a 2:1 margin on the 1 ms ramp, to let go after every
ramp, the 1 us ramp of the osc bench included, where REG sets at 8.3 us and
start-up needs 379 of its 500 cycles at ss_hot. Attempts, each a deck of the
detector alone at the five corners through `signoff sim`, outside CI:

| Attempt | Change | Result |
|---|---|---|
| 1 | LVT sense, filter capacitor to VSS | the filter, charged from zero, lagged: released 12 us after the 1 us ramp at tt and not within 21 us at ss_cold; at ff_hot it still held 1 ms after the 1 ms ramp, kept high by the leakage of the LVT comparison copy |
| 2 | regular devices, a copy of IREF meant as 2 nA into the filter | the copy gave 17 nA at tt and 27 nA at ss_cold; still charging the filter from zero, it held 20 us after 1 us ramps, and with the capacitor returned as in attempt 3 it let go in the middle of 1 ms ramps |
| 3 | as 2 without the copy, the filter capacitor returned to a diode on a copy of NB's current | the diode came up near the supply detector's trip (0.8 to 1.1 V) and dragged the filter along, so the detector let go there on 1 ms ramps |
| 4 | filter capacitor returned to NB, an off PMOS of twice the comparison copy's leakage into the filter so that the detector rests low | held through every ramp (with LVT sense devices the leakage device let go in the middle of slow ramps at ff_hot and ss_hot); in the macro the filter's decay current flowed through NB's 2.4 MOhm, and NB sat 8.6 mV from the diode at 25 us (osc, tt) |
| 5 | as 4, the capacitor returned to rr, a diode fed by 500 kOhm from VDD | kept: released 0.4 to 1.6 us after 1 us ramps, 6.7 to 7.8 us after 100 us and 42 to 53 us after 1 ms, and high before the supply detector trips at every corner |

The hold-off and the BYPASS delay then follow as before. With attempt 5 the
osc deck with the 100 us ramp at ff_hot, run to 250 us with its figures over
the last 2 us (outside CI), gave:

| Event or figure | Value |
|---|---|
| detector released | 107.2 us |
| REG set | 110.1 us, VDD at 1.98 V |
| BYPASS, detector bypasses open | 112.3 us, 120.0 us |
| NB less the diode | 0.14 mV |
| VSET less the replica | 5.5 mV (7.9 mV and 6.8 mV at 25 us after a 1 us ramp, tt and ff_hot) |
| XI at the end | 0.661 Vpp (0.366 Vpp at 61 us, 0.701 Vpp at 101 us) |
| supply current | 889 uA |

VSET's remaining error is the release step of R17 (`settled_vset`), as after
a 1 us ramp. The same run with a 1 ms ramp would take about 2.5 hours and was
not made. `power_up` now also prints hold at the end of each ramp as a share
of VDD.

`mirror_noise` read 45.6 pA/rtHz at tt and 47.4 at ss_hot with the detector
in. `mirror_supply` gave no figure at either corner, since the latch left its
regulated state. Source stepping fails at some of the bench's supply steps
(6 of 52 at tt, 7 before the detector), and ngspice then takes the operating
point from a 10 us transient, which starts the supply as a step from whatever
state the failed stepping left. In such a point at tt, 200 uA and 1.71 V,
rf sat at 0.27 V while rs still carried current at 0.78 V of VSG, so ramp and
hold were high and q low. Our reading is that rr was already up when the
transient began, so nothing dragged the filter up and it charged from zero. Before the detector, the same fallbacks kept the latch but landed
on the other operating points behind the bench's 6.2% at tt. A sink of a few
nA on ramp, from a diode fed like rr, would settle ramp low in any operating
point. Tried in the detector alone (2 to 6 nA over the corners, with rr's
diode widened to make it), it let go in the middle of 1 ms ramps at ff_cold
and ff_hot and was not kept.

**Latch state lost in the supply sweep** (`mirror_supply`, ss_cold). One
continuous DC sweep found the latch's other state at 1.98 V and read 3.3%.
The bench now takes each supply step as an operating point of its own from
the regulated state, checks REG and BYPASS at each, and gives no figure if
either moved: 0.32% at ss_cold.

**Slow operating points.** With the cascode bias of the regulator on plain
PMOS devices (|VT| near 0.95 V), each operating point of the macro took 4500
iterations and source stepping; LVT devices halved that. Gmin stepping then
failed at tt, ss_cold and ff_cold before source stepping found the point,
about 2.6 s an operating point at tt. The macro's decks now skip gmin
stepping (`.option gminsteps=0`), which found the same points within 20 uV
in 0.2 to 0.6 s, and the bank bench fell from 765 s to 205 s at tt. The
model's decks keep gmin stepping: with source stepping alone the model missed
the transistors by 1.45 ppm at tt against 0.07 ppm, so some of its runs found
another operating point (the squarer's Schmitt trigger is bistable with no
swing, which is the likely one; not traced further).

**Operating points from an unsettled fallback** (`mirror_supply`,
`amp_loop`, and the noise, bank and phase-noise benches). Where source
stepping failed, ngspice fell back to a transient from rest that runs 10 us
by default and keeps what every node has reached by then as the operating
point, with no Newton solve after it. REG's delay line (about 30 us), the NB
filter (65 us) and the VSET filter (1.2 ms) were then far from their levels:
at tt one supply step of `mirror_supply` found the delay line at 0.67 V
under a 1.71 V REG, the detector half released, and 2.8% less core current,
and the next operating points started from that state. This, and not a
node of the circuit, was the single-step flips of `mirror_supply` (6.2% at
tt, 6.3% at ss_hot in the clean-clone CI run of 6de7ca0) and the missing
static operating point of `amp_loop` at ss_cold. The decks that take
operating points of the macro now run the fallback for 20 ms
(`optran 1 0 1 10u 20m 0`). With that, `signoff sim` at the five corners
read `mirror_supply` 0.24 to 0.49% and `mirror_noise` 43.4 to 49.6 pA/rtHz
(unchanged), and `amp_loop` at ss_cold 77.2 deg (scaled crystal) and
83.0 deg (real crystal). The earlier trials of the floating nodes at 125 C
and of the half-VDD supply detector ran with the short fallback, so the
large factors seen there may partly be this effect.

The supply-ramp detector (R16) brought new nodes that leakage alone defines
once the latch has set (rs, rf and hp in `amp_regulator`), and source
stepping then failed on most operating points of the bank bench at tt: 95
fallbacks at 360 uA, about 10 s each, and 1320 s for the run against 444 s
at ff_cold. Parking the three nodes when the latch has set let source
stepping find every bank point at tt again (8 fallbacks), but the fallback
that was left at `mirror_supply`, ff_cold, 40 uA and 1.62 V then ended with
the latch still held: after a supply step from rest the fallback transient
left the detector ramping, where a transient of the same step (10 ns, outside
CI) released the reset within 20 us at tt, ff_cold and ff_hot. The parking
was taken out again, and the bank bench stays slow at tt.

## Amplitude loop after the third review (R24, R25)

**Supply current at code 46** (R24). The trim selects code 46 at tt for a
crystal 25 ppm fast, and there the osc bench drew 938 uA against 900
(884 uA at code 32). `make supply-split` gave the share of each block at
code 32: detector 275 uA, regulator 180, mirror with the core 376, bias 30,
squarer 11, bank pull-ups 3 and the IREF pin 10. Of the regulator's 180 uA,
the VSET side of the pair returned 120 to 175 uA to VDD in regulation,
and the detector's positive-peak follower sank 120 uA. Both were cut.

1. The regulator's tail was first switched from 180 to 90 uA when the latch
   set, with the whole tail kept for start-up. The VSET side then carried
   less than the set comparator's trip at the top of the regulated range,
   so the latch had a second DC state there, and `mirror_noise` found it:
   its operating points fell to the transient fallback (36 against one at
   tt). With the switch on BYPASS instead and a 120 uA tail after it, the
   tail device's gate charge landed on NB as NB's filter was released
   (17 mV off the diode at the end of the window at tt), and a gate node of
   its own cured that; a 60 uA boost into IIN until BYPASS, in place of the
   switched tail, still made source stepping fail at most noise points.
   Not kept.
2. Kept: a fixed tail of 120 uA. The start-up current falls from 925 to
   625 uA of core current, so `negative_resistance` reads 496 Ohm at ff_hot
   (586 before) and `startup` 352 cycles at ss_hot (380 before). In
   regulation the pair passes VDET to the core at about 4.5 mS at 340 uA
   instead of 6 mS, and the positive-peak follower runs at 60 uA. The
   regulated point moved about 20 mV on the pair, so the set-point resistor
   went from 5.3 to 6.3 kOhm.

The osc bench at tt then read 742 uA at code 32 and 795 uA at code 46
(`signoff sim`, outside CI), and `mirror_noise` 41.1 to 47.0 pA/rtHz over
the five corners (43.5 to 49.6 before).

**Mirror supply at 40 uA** (`mirror_supply`, ff_cold). After the tail
change the row read 0.511% at 40 uA, with 0.49% before it. At that point
IIN carries 8 uA, and 5 of them come from the floor sink, whose drain sat
on IIN and so followed VDD: its own output conductance moved the floor by
0.8% and IIN by 0.6% over the supply range, the pair's share by 0.3%. The floor now
feeds IIN through the IIN side's cascode, and the five corners read
0.05 to 0.27%.

**VSET after the release** (R17, `settled_vset`, attempt 7). The replica's
gate now takes dg's mean, through two sections of 100 kOhm and 1 pF, instead
of VBD. Every path from XI into the pair then passes dg's bias network, so
a step of XI's DC level moves VDET, pk and the replica together, and VSET,
which is the replica below its filter's corner and pk above it, moves with
them. At tt the release still left 2.7 mV: the filter lags dg by about
0.5 us (1.7 us with 5 pF sections, 4 mV), and the swing grew by 0.7% when
the bypass's load left XI, half of which VSET keeps against the replica
for its 1.2 ms. The bypass resistor went from 22 to 47 kOhm, which the
replica's tracking now allows (at 220 kOhm in attempt 3 dg's offset from
VBD had moved the set point). The osc bench then read 0.06 to 1.2 mV over
the five corners and both ESRs.

**Amplitude after a crystal stop** (R25). A 20 us stop in a short run of
the restart bench at tt showed VSET 183 mV below the replica while the
swing was gone: VSET follows pk above its filter's corner, and pk loses
half the swing. Over a long stop VSET relaxes towards the replica, so when
the swing returns VSET stands above its old level by what it relaxed, and
the loop regulates lower until the filter recovers. After a 0.3 ms stop the
swing came back 6% low and was still 6% low 0.2 ms later. The regulator's
new output RUN is REG while the set comparator sees the VSET side carry the
swing, and the detector takes RUN in place of REG, so a lost swing closes
its bypasses again within about 20 us and the detector restarts as at
power-up, while the latch keeps REG. The same 0.3 ms stop then ended 0.2%
from the old swing, with the lowest cycle after the return 2% low.
`make restart` at 00502e5 stopped the crystal for 0.6 ms: the swing was
back within 2% 16.7 us after the release at tt and ss_cold, its lowest cycle
after that was 1.97% and 1.99% low, and it ended 1 ms later 0.14% and 0.22%
low (`doc/restart.md`). The set comparator was resized after that run
(see "Power-on reset on slow ramps" below), which moved RUN's trip, and
the restart bench has not been run since.

## Layout

**MIM size clamped.** Magic's MIM generator caps a side at 30 um, so xc9 came
out at 900 um2 against 992. The script passes `wmax` and `lmax`.

**Deep n-well floating** (`fvf_mirror`). The ring's tap had no contact, and
LVS passed. It was found in the extracted netlist.

**capm.11.** The metal3 that joins a MIM's top plate was 0.7 um from the MIM.

**FVF loop margin lost to wiring** (`mirror_loops`, ss_cold). The first
floorplan left 45.9 degrees against 49.3 on the schematic, mostly from
capacitance on IIN and coupling from g to IIN. Each metal3 trunk is only as
long as its taps now, the supplies run between g and the drains, and the
FVF device sits under the array: 47.6 degrees.

**Osc six times slower on the extracted mirror.** Magic extracts each finger
as a device, 218 in all. The macro's benches take Magic's netlist with the
parallel fingers joined again (`layout/merge_fingers.py`), which ran within
10% of the schematic's time with the same figures.

## Benches

**Compliance sweep cut short.** The osc bench swept the replica's output to
1.6 V only, so at 1.98 V the compliance measure found nothing and voided the
whole run. It now sweeps to the supply.

**Noise points off their current.** `mirror_noise` takes each point's
control level from a DC sweep and then solves the point again for its noise.
With 10 mV steps the 70 uA point landed at 68.2 uA at tt, so the bench now
stops when a point misses its current by more than 1%, and sweeps 0 to
-0.5 V in 5 mV steps, which put every point within 0.2% at the five corners.
After the detector's release gates were squared up, the clean-clone CI run
of 0ed66c6 stopped there at tt: the 110 uA point solved to 108.5 uA, because
a fresh operating point can sit about a millivolt of VSET away from the
sweep's. A point that misses is now moved once along its local slope before
it is judged, and the five corners then read 43.5 to 49.6 pA/rtHz with every
point within 0.1% of its current (`signoff sim`, outside CI).

**Model map through the restart path.** Once RUN followed the set comparator,
the clean-clone CI run of 00502e5 lost `model_agreement` and `trim_error` at
ff_hot: the model's regulator map fell from 535 to 373 uA between held
detector levels of 0.85 and 0.95 V, and `model_params.py` rejects a map that
does not rise. There the VSET side carries less than the comparator's trip,
so RUN fell and the detector's bypasses closed, which moved VSET by 0.19 V.
That is the restart path, not the regulated map. The map now holds RUN high
beside REG and BYPASS, and `signoff sim` of `model` and `trim` at ff_hot then
gave 0.059 and 0.75 ppm.

**Bank samples at the time-out.** A clean-clone CI run of 89161f2 ended in
SIGNOFF FAIL because the bank's sixth mismatch sample at tt had not finished
after the default 30 minutes; in the run of 23ebafc, the same circuit, it took
1535 s. Its operating points fell to ngspice's transient fallback 144 times,
against 10 to 38 at the five corners, and alone it took 1602 s. The nominal
tt run fell back 22 times with the detector's new delay discharge and 23
times without it, in 468 and 481 s with equal figures, so the change did not
cause it; the sample's own mismatch draw did. The bench's time-out is 60
minutes until its operating points converge without the fallback (R27).

## Bank step (R1)

The step row asks for at most 0.12 pF of effective load per code, while the
span rows ask for at most 7 pF at code 0 and at least 13 pF at code 63. The
MIM moves +13.5% and -12.6% between the cap corners, the fixed load is MIM
too (see Pin load), and the core's current lowers the effective load by up
to 0.8 pF at the ff corners. With every part following the MIM, the span
needs 63 steps of at least 0.121 pF at ff, which are 0.155 to 0.17 pF at ss.
Three attempts, each with the `bank` bench at the five corners:

| Attempt | Unit, pin load | Code 0 at ss_cold | Code 63 at ff_hot | Largest step |
|---|---|---|---|---|
| 1 | 10.55 um, varactor pin load | 5.58 pF | 13.33 pF | 0.143 pF (ss_cold), 0.124 (tt) |
| 2 | 11.3 um, 12.5 pF MIM | 7.06 pF | 12.51 pF | 0.163 pF (ss_cold) |
| 3 | 11.8 um, 11.6 pF MIM | 6.76 pF | 13.09 pF | 0.172 pF (ss_hot), 0.155 (tt) |

Attempt 1 was a block harness with a core stand-in, before the varactor was
found to void every run. Attempts 2 and 3 are on the macro at each corner's
regulated point. Attempt 3 began at 11.7 um; with the bank held at each corner's own
regulated VDET, code 63 at ff_hot fell just under 13 pF, and 11.8 um
restored it. Attempt 3 keeps the span at every corner, which matters
more, since a crystal that the span misses cannot be trimmed at all. The
step row stays open.

## Power-on reset on slow ramps (R21, R22)

The reset now arms the latch only once the supply has stopped rising, for
ramps from 1 us to 10 ms at the five corners. The supply detector and the
ramp detector both keep hold at VDD, and once the later of the two lets go
hold falls through its 1 pF and arms the latch. The ramp detector compares the current
of a 5 pF capacitor on the supply (1 nA on a 10 ms ramp) with a log-domain
memory of it, so it lets go a share of the ramp's length after the end. The
set comparator trips near the middle between the VSET side's current with
no swing and its least current in regulation, and its own mismatch moves
the trip by a few percent of that margin. Every figure below was taken on
the circuit of commit c7c7931, schematic blocks with the drawn core and
mirror as in `signoff/aarxo.toml`.

**Latch armed mid-ramp on a 10 ms ramp** (R21). A 10 ms ramp at ff_hot with
no crystal (a copy of the `power_up` deck outside CI, 1 us steps, the
previous circuit) tripped the supply detector at 4.09 ms with VDD at
0.81 V, and hold fell within 0.1 ms, while ramp rose only at 5.26 ms
(1.04 V). At ss_hot the two were 0.80 V and 1.0 V. At tt and the cold
corners ramp rose first. The cause was the filter capacitor's return: the
diode rr, fed from VDD, still rose by about 45 mV/ms near 0.8 V, and
through the 10 pF that dragged 0.45 nA into the filter diode, against
0.31 nA from its copy of the 0.76 nA sense current. The filter then carried
more than the sense, and ramp stayed low. The drag scales with the ramp
rate as the signal does, so the margin was thin on every ramp and lost to
the copies' DIBL at 1 nA.

| Attempt | Change | Result (copy of `power_up`, ff_hot and ss_hot, 1 us to 10 ms ramps) |
|---|---|---|
| 1 | sense capacitor 10 pF, filter 5 pF, so the signal outweighs the drag | ramp high from 0.5 V on the 10 ms ramp, but the sense then decayed more slowly than the filter, and after the 100 us and 1 ms ramps ramp never fell within the run; dropped |
| 2 | filter copy a sixteenth of the sense instead of a quarter | the drag dominated the filter further: on the 10 ms ramp ramp rose at 1.26 V (ff_hot) and 1.13 V (ss_hot); dropped |
| 3 | filter capacitor to VSS, charged by a log-domain peak follower (xrc3 into copies of xrf and of the follower, xq3 on rf); rr removed | kept: ramp high from the start of every ramp at the five corners, before the supply detector trips, and low 0.2 to 1.8 us after a 1 us ramp, 11 to 16 us after 100 us and 0.37 to 0.81 ms after 10 ms |

The follower pulls rf up to the level of a copy of xrf that carries a
quarter of the sense current, and lets it fall only through xrf, so the
filter needs no charge from its own nanoamperes and no node that moves with
VDD. After the ramp the sense decays from 5 pF and the filter from 10 pF, so
the release follows the end of the ramp as before. The off device xrl still
sets the rest state.

**Set comparator sized against its mismatch** (R21). A DC deck of the
regulator alone, with `bias_ref` (BYPASS high), the mirror (XO at 0.9 V),
VDET at 0.95 V and VSET swept from 0.8 to 1.3 V in 0.5 mV steps, gives the
trip as the VSET side's current where set crosses half the supply. The
sensitivity to each device's threshold comes from the trip with 5 mV in
series with that device's gate, and sigma from the kit's Pelgrom terms
(10.89 mV um for the LVT PMOS, 3.356 mV um for the NMOS). The deck is not
in the repository. On the previous sizes (xpc W=2.2 L=0.5) the trip was
33.7 to 48.6 uA (41.0 uA at tt, 31% of the 134 uA that the tail carries
there), with a sigma of 6.3 uA at tt and 7.7 uA at ss_cold, nearly all of it
from xpc's 10.4 mV. The tail is 128 to 140 uA at the trip at the five
corners, not the 120 uA that its comment gives.

The margins are taken against two currents. With no swing and the supply
up, the VSET side carries 0.96 (ss_cold) to 6.53 uA (ff_hot), from the
10 us to 10 ms ramps of the `power_up` copy. In regulation it carries at
least 53.3 uA at 400 uA of core current, the top of the range that
`amp_loop` covers (ff_hot, the DC deck; 58 to 66 uA at the other corners),
which confirms the 53 uA in the tail's comment. The osc bench regulates
well inside that: a copy of the deck with an ammeter on xps read 72 uA at
ss_hot (67 uA at the lowest point of the ripple) and 81 to 104 uA at the
other corners, ESR 80 Ohm, on the previous circuit, whose pair is the same.

| Attempt | xps, xpc, xcs (W/L in um) | Trip | One sigma | Least margin over three sigma |
|---|---|---|---|---|
| 1 | 160/1 nf=16, 36/3, 2/8 | 31.5 to 42.7 uA | 0.57 to 0.97 uA | 6.3 at ff_cold (regulated side 18.3 uA); dropped |
| 2 | 160/1 nf=16, 48/4, 2/8 | 31.4 to 42.0 uA | 0.49 to 0.83 uA | 7.6 at ff_cold; dropped |
| 3 | 160/1 nf=16, 48/4, 2/9.5 | 26.3 to 35.3 uA | 0.42 to 0.72 uA | 12.0 at ff_cold; kept |

The kept sizes, corner by corner:

| Corner | Trip | Share of tail | One sigma | No-swing current | Regulated, 400 uA core | Margin | Three sigma over margin |
|---|---|---|---|---|---|---|---|
| tt | 30.4 uA | 22.8% | 0.54 uA | 2.39 uA | 59.2 uA | 28.0 uA | 5.8% |
| ss_cold | 30.5 uA | 21.7% | 0.65 uA | 0.96 uA | 66.3 uA | 29.5 uA | 6.6% |
| ss_hot | 26.3 uA | 19.9% | 0.42 uA | 3.66 uA | 58.2 uA | 22.7 uA | 5.5% |
| ff_cold | 35.3 uA | 26.1% | 0.72 uA | 2.24 uA | 61.0 uA | 25.7 uA | 8.4% |
| ff_hot | 28.9 uA | 22.5% | 0.44 uA | 6.53 uA | 53.3 uA | 22.4 uA | 5.9% |

Twenty mismatch samples of the same DC deck (every device of the regulator,
`bias_ref` and the mirror, seeds 1 to 20) gave a trip of 28.95 uA with a
standard deviation of 0.47 uA at ff_hot and 35.38 uA with 0.78 uA at
ff_cold, close to the Pelgrom figures. The sense diode keeps its W/L of 160,
so its VSG at the trip is 0.71 V at ss_cold and the cascode above it keeps
0.37 V. The comparator carries 2.0 to 2.1 uA at the trip (1.9 to 2.3 uA
before), and the osc bench's supply current at tt, ESR 80 Ohm, fell from
742.6 to 740.4 uA.

**Power-up bench that could not fail** (R22). `power_up` took REG 10 us
after each ramp, while the reset held the latch for 42 to 53 us after a
1 ms ramp. The bench now finds the last rise of arm through half the
supply, prints it as `arm_us_<ramp>` (time after the end of the ramp),
takes REG at its highest from then to the end of the run, and gives
`reg_max_v = 1e9` with an error line when the latch is never armed, is not
armed at the end, or was armed less than 20 us before the end. Each run
goes on for a fifth of its ramp after the end, at least 60 us, and the
10 ms ramp is added.

A 10 ms run at 25 ns steps takes about 14 minutes, so the steps are held
under a five-hundredth of the ramp while it rises and paced from 98% of the
ramp on by a pulse source on a node of its own, whose corners are
breakpoints every 250 ns. A pulse of zero width set no breakpoints in
ngspice-45, which showed as 651 time points for the whole 10 ms run. With
`signoff sim` on copies of the deck that differ only in their steps
(outside CI):

| Steps | ss_cold: arm after 10 us, 100 us, 1 ms, 10 ms | ss_cold REG | ff_hot: arm after 1 ms, 10 ms | ff_hot REG | CPU, ss_cold |
|---|---|---|---|---|---|
| 25 ns throughout | 5.331, 21.744, 117.23, 568.45 us | 4.4 nV | 94.61, 738.54 us | 0.326 mV | 14 min |
| pacing at 100 ns | 5.333, 21.746, 117.22, 568.45 us | 3.9 nV | 94.61, 738.54 us | 0.326 mV | 199 s |
| pacing at 250 ns (kept) | 5.332, 21.747, 117.21, 568.53 us | 5.4 nV | 94.60, 738.58 us | 0.327 mV | 97 s |
| a five-hundredth of the ramp, no pacing | 5.333, 21.746, 117.28, 560 us | 13.5 nV | 95.18, 740 us | 0.325 mV | 17 s |

REG does not move with the steps on the new circuit, but without pacing the
arm time of the 10 ms ramp is only known to the 20 us step.

The new bench, `signoff sim signoff/aarxo.toml power_up --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`:

| Corner | Armed after 10 us | 100 us | 1 ms | 10 ms | Highest REG once armed |
|---|---|---|---|---|---|
| tt | 4.25 us | 17.4 us | 85.9 us | 556.7 us | 0.37 uV |
| ss_cold | 5.33 us | 21.7 us | 117.2 us | 568.5 us | 5.4 nV |
| ss_hot | 5.06 us | 18.2 us | 110.9 us | 903.2 us | 9.0 uV |
| ff_cold | 3.33 us | 16.6 us | 92.7 us | 463.2 us | 0.20 uV |
| ff_hot | 3.90 us | 15.1 us | 94.6 us | 738.6 us | 0.33 mV |

hold stood at 96 to 99% of VDD at the end of every ramp. The bench took 81 s
of CPU at tt and 82 s at ff_hot, against 79 s and 76 s for the previous
bench without the 10 ms ramp. The mismatch row, `signoff sim
signoff/aarxo.toml power_up --corner ff_hot`, gave 0.30 to 0.38 mV over its
five samples, armed 667 to 832 us after the 10 ms ramp, at about 85 s of CPU
a sample.

**The review's case on the final circuit** (R21). The copy with xpc 26 mV
stronger is made by `python3 benches/offset_device.py --device xpc
--stronger-mv 26 --out build/r21`, which writes the cell with a source in
series with xpc's gate and a configuration that takes it in place of the
schematic. `signoff sim build/r21/aarxo.toml power_up --corner ff_hot
--samples 0` read REG at 0.33 mV once armed on every ramp, the latch armed
738.6 us after the 10 ms ramp, as without the offset: the offset lowers the
trip by about 10 uA, to about 19 uA against 6.5 uA of no-swing current.

The previous circuit with the same 26 mV did not set REG in our runs either
(set reached 0.19 V while the latch was armed from 4.1 to 5.3 ms at ff_hot),
so the review's figure was not reproduced here. With 50 mV it did: REG set
at 0.81 V and stayed set, and the new bench on that copy (`--stronger-mv 50
--source` with the previous cell) read `arm_us_10m = -5901` and
`reg_max_v = 1.98`, a failed row, while the previous bench (commit
00502e5, no 10 ms ramp) passed the same copy with 0.33 mV. The final
circuit with 50 mV passed, armed 738.6 us after the 10 ms ramp.

**Start-up and settled bias after the change.** `signoff sim
signoff/aarxo.toml osc --corner C --samples 0 --at esr=20,80` before
(commit 00502e5) and after:

| Row | tt, ESR 80 / 20 | ss_hot, ESR 80 / 20 | ff_hot, ESR 80 / 20 |
|---|---|---|---|
| startup (cycles), before | 259.1 / not run | 352.6 / 347.4 | 228.8 / 236.9 |
| startup (cycles), after | 258.9 / 261.3 | 353.7 / 348.0 | 229.3 / 238.6 |
| settled_vset (mV), before | 0.039 / 1.074 | 0.128 / 0.102 | 0.141 / 0.962 |
| settled_vset (mV), after | 0.157 / 1.000 | 0.364 / 0.299 | 0.260 / 0.893 |
| settled_nb (mV), before | 0.134 / 0.076 | 0.012 / 0.194 | 0.290 / 0.402 |
| settled_nb (mV), after | 0.130 / 0.074 | 0.135 / 0.222 | 0.369 / 0.380 |
| amplitude (Vpp), before | 0.609 / 0.746 | 0.634 / 0.808 | 0.630 / 0.794 |
| amplitude (Vpp), after | 0.610 / 0.746 | 0.634 / 0.808 | 0.631 / 0.794 |

With a 1 us ramp the latch was armed 2.7 to 5.3 us after the end at the
five corners (the `power_up` copy, 10 ns steps), against 2.9 to 4.8 us for
the previous circuit in a copy of the osc deck, and REG still rises at 8.3
to 10.6 us in the osc bench at tt. Not run after the change: the restart bench (RUN now falls
once the VSET side carries less than 26 to 35 uA instead of 34 to 49 uA),
the benches that take operating points of the macro (`mirror_noise`,
`mirror_supply`, `bank`, `amp_loop`, `phase_noise`), `make crossings` and a
whole `signoff run`.

## Bank span at ff_cold after the amplitude-loop changes

The clean-clone CI run of c1236fb read code 63 at 12.91 pF at ff_cold
against the `bank_span_high` limit of 13 pF (ff_hot 13.20). The run of
0ed66c6 had the row met at every corner, with 13.13 pF at the ff corners.
The CI run of 00502e5 printed no figure for the row, since a time-out of the
bank bench at tt made it an error. Between those runs the amplitude loop
changed (regulator tail, positive-peak sink, the replica's gate, RUN), and
the cause of the 0.2 pF loss at ff_cold has not been traced. The row is
listed in `signoff/pending`; no attempt has been made yet.

## Supply interruption (R28)

**Swing above 0.9 Vpp after a short interruption.** With the macro in
regulation at tt (ESR 20 Ohm, code 29), the supply, the drivers' supply and
IREF fell to zero over 1 us, stayed off for 5 us and came back over 1 us.
REG set again, but the swing settled at 0.969 Vpp with VSET 109 mV below the
replica at 75 us (the osc bench with `dip=1`, row
`amplitude_after_interruption`). The detector's release delay, RUN through
2.4 MOhm into about 12 pF on rdly, had no path to discharge: at the return
rdly still sat above the long inverter's threshold, so the bypasses stayed
open through the second start and VSET, pulled down while the supply was off,
was never tied back to the replica. An inverter on RUN now drives an NMOS
across rdly, so the delay empties whenever RUN is low, and every start begins
with the bypasses closed. The same case then came back to 0.7615 Vpp, with
VSET 0.95 mV from the replica, against 0.755 Vpp before the interruption.
After a crystal stop the bypasses now close as RUN falls, not through the
delay; the restart bench has not been run since.

The case at the five corners with ESR 20 Ohm, after the mend (`signoff sim
signoff/aarxo.toml osc --at esr=20 --at dip=1` at each corner's supply, at
23ebafc, outside CI). The code at each corner is the one nearest 10 pF by the
effective load of the model bench's parameters at that corner's regulated
point, and ss_hot was also run at code 21.

| Corner, code | Swing before, 28 to 29.5 us | Swing at 73 to 75 us | VSET less the replica at 75 us | REG at 75 us |
|---|---|---|---|---|
| tt, 29 | 0.755 Vpp | 0.7615 Vpp | 0.95 mV | set |
| ss_cold, 22 | 0.753 Vpp | 0.806 Vpp, unregulated | 0.01 mV, bypass closed | low: failed |
| ss_hot, 22 | 0.839 Vpp | 0.8524 Vpp | 1.23 mV | set |
| ss_hot, 21 | 0.842 Vpp | 0.8558 Vpp | 1.31 mV | set |
| ff_cold, 38 | 0.683 Vpp | 0.6908 Vpp | 1.73 mV | set |
| ff_hot, 36 | 0.786 Vpp | 0.8244 Vpp | 4.23 mV | set |

The ss_cold swings are the peak-to-peak of XI over 27 to 29 us and 73 to
75 us in a copy of that run which saved the reset's nodes, since the bench
writes no waveform while REG is low.

**REG not set again at ss_cold.** At ss_cold the latch stayed reset for the
38 us after the return, with the detector in its start-up state and the core
at its start-up current (677 uA of supply current). The circuit before the
mend did the same. The power-on reset's supply-ramp sense node rs, a 5 pF
capacitor charged through a diode-connected PMOS from VDD, kept 0.67 V through
the 5 us off time, since only its junctions discharge it, while the filter
node rf fell from 0.59 to 0.31 V. At the return rs hardly moved, so the sense
current had no peak. The filter holds a quarter of the sense current's peak,
so it stayed below the sense's slow tail (rf 0.50 V at 75 us), and ramp
stayed high, which keeps the reset pinned. After a power-up from rest rs
starts at 0 V, and the ramp's own current charges the filter above the
sense's tail. Not mended; listed in `signoff/pending`.

**VSET at ff_hot.** At ff_hot VSET was still 4.23 mV below the replica at
75 us, above the 3 mV that `settled_vset` allows after a power-up from rest,
and the swing read 0.824 Vpp against 0.786 Vpp before the interruption. The
rest returns through VSET's 1.2 ms filter, which lowers the swing towards the
value before the interruption. The longer run that would show that was not
made. Listed in `signoff/pending`.
