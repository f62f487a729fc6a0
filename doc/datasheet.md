# Aarxo datasheet

Aarxo is a 24 MHz Pierce crystal oscillator hard macro for SKY130, built on the
kit's 1.8 V devices, for the clock of an industrial and automotive sensor
interface. An NMOS common-source core drives the crystal between XI and XO. Its
current comes from a PMOS flipped-voltage-follower mirror with super-transistor
loops and a super-cascode output, which keeps bias noise and supply ripple out
of the core current. An AC-coupled detector and a cascoded differential pair
regulate the XI amplitude by steering the mirror's input between a start-up
maximum (1 mA of core current) and a floor (25 uA). A 6-bit binary MIM bank on
each pin sets the load, and a self-biased squarer turns XI into the CMOS clock
CLK. The load code is found once per part on the tester by the trim logic
(`rtl/xo_trim.sv`) and then held on B0..B5. `doc/trim_procedure.md` gives the
steps.

Every figure below names the run and the view that produced it. The views are:

| View | Meaning |
|---|---|
| extracted | the drawn core and mirror from their extracted netlists (capacitance only), the other blocks on their schematics; signoff's own tables label this mixed netlist "schematic", because not every block is drawn |
| model | the real-number model `model/xo_model.sv`, with parameters that the bench takes from the extracted view at the same corner |
| RTL | `rtl/xo_trim.sv` in a logic simulator |
| routed | the trim logic after the kit's stock OpenROAD flow on sky130hd |

Figures marked as estimates are not simulations of the quantity itself.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| XI | analog | crystal, core gate side; the squarer and the detector take their input here |
| XO | analog | crystal, core drain side |
| IREF | analog in | 10 uA reference current into an NMOS diode |
| B0..B5 | digital in | load code, B5 the most significant bit; more code is more load and a lower frequency |
| CLK | digital out | clock, from a sky130_fd_sc_hd__clkbuf_4 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Notes |
|---|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V | ramped together with IREF |
| Junction temperature | -40 | 27 | 125 | C | |
| IREF | | 10 | | uA | from a source that stays in compliance with the pin at up to 0.855 V |
| Crystal frequency | | 24 | | MHz | fundamental, at 10 pF load |
| Crystal motional capacitance | | 4 | | fF | |
| Crystal shunt capacitance C0 | | 2 | | pF | |
| Crystal ESR | 20 | | 80 | Ohm | verified at both ends |
| Crystal offset at 10 pF | -25 | | 25 | ppm | the range that the trim search is specified for |
| B0..B5 drive | | | | | static CMOS levels at VDD, driven by sky130_fd_sc_hd__buf_2 in the benches |
| CLK load | | | | | four sky130_fd_sc_hd__inv_2 inputs and 20 fF, as in the benches |

## Electrical characteristics

The runs are:

* **CI run**: the clean-clone CI run of commit 0ed66c6. `.ci/run` ran the tests,
  drew and extracted the core and the mirror, and ran `signoff run` on every
  configuration, mismatch samples included. The core's and the mirror's own
  configurations (DRC, LVS and extraction) passed, and so did the four planted
  faults. The figures come from its report and its values table
  (`build/signoff/aarxo/report.json` and `spec/values.csv`), and the rows marked
  "log" from the benches' own logs of the same run. Min and max are over the
  five sign-off corners (tt at 1.8 V and 27 C; ss at 1.62 V and ff at 1.98 V,
  each at -40 and 125 C) and over the conditions that the row states. Typ is tt
  at 1.8 V, at ESR 80 Ohm where the row covers both ESRs. Transients use the
  scaled bench crystal (Cm 0.4 pF, same frequency and ESR), so start-up and
  regulation settle in a few hundred cycles. The model, trim and phase-noise
  figures use the real crystal.
* **CI run of 23ebafc**: the clean-clone CI run of commit 23ebafc, made in the
  same way on the circuit as it is now, after the regulator's tail, the
  detector's positive-peak follower, RUN and the power-on reset had changed.
  The rows that name it come from its report and its benches' logs. The rows
  marked "CI run" predate those changes.
* **Plots run**: `make plots` at commit fa4f86c, which differs from the CI run's
  commit in doc/design_review.rst alone, with the edit of
  `benches/mirror_noise.sp` that was committed next (560a2ea) in its tree. The
  plot decks do not read that bench. It ran `doc/plot_mirror.sp` and
  `doc/plot_startup.sp` at tt on the extracted view, and drew the amplitude and
  frequency curves from the CI run's values table and model log.

| Parameter | Min | Typ | Max | Unit | Conditions | Run, view | Status |
|---|---|---|---|---|---|---|---|
| Clock frequency, untrimmed | 23.907 | 23.939 | 23.983 | MHz | scaled crystal, code 32, ESR 80 Ohm; reads about 0.13% low, see below | CI run, osc, extracted | met (23.76 to 24.24) |
| Frequency error after trim | 0.92 | 1.11 | 1.58 | ppm | crystal offsets -25 to +25 ppm in steps of 5, worst offset | CI run, trim, model | met (at most 2) |
| Model against transistors | 0.058 | 0.067 | 0.070 | ppm | pulled frequency with the real crystal, all 64 codes, worst code | CI run, model, model against extracted | met (at most 2) |
| Start-up, end of supply ramp to XI within 5% | 234 | 293 | 380 | cycles | scaled crystal, ESR 80 Ohm, 1 us supply ramp | CI run, osc, extracted | met (at most 500) |
| Start-up with the real crystal | | 0.8 | | ms | estimate: the scaled crystal's 7.9 us from the end of XI's bias settling (5.5 us) to a settled swing (13.4 us) at tt in the start-up curve, times the ratio of motional inductances, 97 | plots run, extracted | estimate |
| XI amplitude, regulated | 0.577 | 0.615 | 0.819 | Vpp | ESR 20 and 80 Ohm | CI run, osc, extracted | met (0.5 to 0.9) |
| XI amplitude, 8 mismatch samples | 0.606 | | 0.756 | Vpp | tt, 1.62 V, ESR 20 and 80 Ohm | CI run, osc, extracted | met (0.5 to 0.9) |
| Negative resistance, start-up current | 506 | 628 | 703 | Ohm | 24 MHz, each corner's code nearest 10 pF (37 at tt, 27 to 51), C0 included | CI run of 23ebafc, rneg, extracted | met (at least 400) |
| Supply current, regulated | | 740 | | uA | tt, 1.8 V, 27 C, ESR 80 Ohm, code 32, IREF included | CI run of 23ebafc, osc, extracted | met (at most 900) |
| Supply current, regulated, all corners | 703 | | 824 | uA | ESR 80 Ohm, code 32; the highest at ss_hot | CI run of 23ebafc, osc log, extracted | for information |
| Mirror output current noise at 100 kHz | 43.5 | | 49.6 | pA/rtHz | 40 to 340 uA, worst point; bench reference included; four corners (no figure at tt) | CI run, mirror_noise log, extracted | failed at tt, no figure (at most 50) |
| Mirror output change over 1.62 to 1.98 V | 0.26 | 0.35 | 0.49 | % | DC, regulator control held, 40 to 360 uA, worst step | CI run, mirror_supply, extracted | met (at most 0.5) |
| Mirror loops, least phase margin | 47.7 | 53.0 | | deg | start-up current and floor | CI run, mirror_loops, extracted | met (at least 45) |
| Amplitude loop phase margin, scaled crystal | 76.9 | 92.5 | | deg | ESR 20 and 80 Ohm | CI run, amp_loop, extracted | met (at least 45) |
| Amplitude loop phase margin, real crystal | 69.4 | 80.2 | | deg | ESR 20 and 80 Ohm | CI run, amp_loop, extracted | met (at least 45) |
| Effective load at code 0 | 5.40 | 6.14 | 6.86 | pF | 40 and 360 uA of core current, worst | CI run, bank, extracted | met (at most 7) |
| Effective load at code 63 | 13.13 | 14.60 | 17.47 | pF | as above | CI run, bank, extracted | met (at least 13) |
| Smallest load step | 0.118 | 0.146 | | pF | as above | CI run, bank, extracted | met (monotonic) |
| Smallest load step, 8 mismatch samples | 0.132 | | | pF | tt | CI run, bank, extracted | met (monotonic) |
| Largest load step | | 0.178 | 0.204 | pF | as above | CI run, bank, extracted | out of reach, listed (R1), reported as an error (at most 0.12) |
| Mirror headroom at 1.62 V | 316 | 393 | | mV | compliance less the highest XO voltage, ESR 20 and 80 Ohm | CI run, osc, extracted | met (at least 0) |
| Mirror headroom, 8 mismatch samples | 390 | | | mV | tt, 1.62 V, ESR 20 and 80 Ohm | CI run, osc, extracted | met (at least 0) |
| IREF pin voltage | 0.799 | 0.828 | 0.855 | V | regulated, every supply and ESR | CI run, osc log, extracted | for information |
| IREF headroom, VDD less the pin | 0.765 | 0.792 | | V | 1.62 V | CI run, osc, extracted | met (at least 0.4) |
| Highest voltage on an off bank plate | | 1.18 | 1.37 | V | start-up included | CI run, osc, extracted | met (at most 1.98) |
| REG after supply ramps, no crystal | | 0.021 | 0.338 | mV | 10 us after the end of 10 us, 100 us and 1 ms ramps, IREF ramped along, no crystal | CI run, power_up, extracted | met (at most 160) |
| Detector bypass gate at the end of the osc window | | 0.0 | 0.4 | mV | ESR 20 and 80 Ohm; low means open | CI run, osc, extracted | met (at most 200) |
| NB less the IREF diode, end of the osc window | | 0.09 | 1.08 | mV | ESR 20 and 80 Ohm | CI run, osc, extracted | met (at most 3) |
| VSET less the set-point replica, end of the osc window | 0.93 | 4.86 | 7.91 | mV | ESR 20 and 80 Ohm | CI run, osc, extracted | missed, listed (R17) (at most 3) |
| Duty cycle of CLK | 48.3 | 49.9 | 50.8 | % | about 0.9 points lower than with 0.5 ns steps, see below | CI run, osc, extracted | met (45 to 55, stretch) |
| Phase noise at 10 kHz | | -151.5 | -148.2 | dBc/Hz | estimate, real crystal, ESR 80 Ohm, 120 to 340 uA, worst point | CI run, phase_noise, extracted | met as an estimate (at most -135, stretch) |

The osc bench takes time steps of at most 1 ns, about 40 a cycle. Against
0.5 ns steps at tt, the trapezoidal rule's phase error lowers the clock by about
0.13% and the duty cycle by about 0.9 points, while the amplitude, the start-up
and the VSET error move by 0.05%, 0.2 cycles and 0.16 mV (see the comment in
`benches/osc.sp`). The clock frequency and duty cycle rows are therefore read
about 0.13% and 0.9 points low. The trimmed frequency comes from the model and
the transistors' .ac reactance and does not depend on these steps.

The run ended in SIGNOFF FAIL, because one row that is not listed gave no
figure at one corner. `mirror_noise` has none at tt. The bench takes each
point's control level from a DC sweep and solves the point again for its noise,
and there the 110 uA point carried 108.5 uA, so the bench stopped, since it gives
no figure when a point misses its current by more than 1%. The 40 and 70 uA
points had landed within 0.1%. The other four corners read 43.5 to 49.6
pA/rtHz, within the limit, and the cause at tt was not traced. Since that run,
commit 560a2ea lets the bench move a point that misses once along its local
slope before judging it, and no CI run has used that yet. Two more rows
were missed, each listed in `signoff/pending`: `bank_step` (0.204 pF at
ss_cold, out of reach with equal MIM units, R1), which signoff reports as an
error because it reads the lock's recorded attempts as file names, and
`settled_vset`.

The `settled_vset` row (R17) is missed and listed. The detector's bypasses open
about 8 us after REG, inside the 25 us osc window, and their release steps XI's
DC level, which VDET and VSET take alike, so the swing holds, but VSET sits
0.93 to 7.91 mV from the set-point replica at the end of the window (4 of the
10 runs above 3 mV, the worst at ss_cold with ESR 20 Ohm) and returns only
through its 1.2 ms filter.

## Supply current

The regulated supply current is mostly the core's current, which comes through
the mirror, and the bias of the amplitude loop. The table below splits it by
block at tt (1.8 V, 27 C) with the scaled crystal at ESR 80 Ohm, averaged from
23 to 25 us as the osc bench's `idd_ua` is. It gives code 32 and code 46, the
highest code that the trim bench selects at tt (for a crystal 25 ppm fast). A
higher code loads the pins more, so the amplitude loop settles at a larger core
current.

| Block | Code 32 | Code 46 | Unit |
|---|---|---|---|
| bias_ref | 29.7 | 29.7 | uA |
| amp_detector | 209.3 | 209.3 | uA |
| amp_regulator | 115.0 | 104.6 | uA |
| fvf_mirror, core current included | 365.3 | 427.7 | uA |
| squarer with its clock buffer | 10.9 | 11.2 | uA |
| Bank plates' pull-ups, both pins | 2.6 | 3.2 | uA |
| IREF pin | 9.9 | 9.9 | uA |
| Sum | 742.6 | 795.6 | uA |
| osc bench, `idd_ua` | 742.6 | 795.6 | uA |

The fvf_mirror row holds the mirror's input current, which the regulator's
pair steers out of IIN, its own bias and its output, which is the core's
current. The regulator's row is the other side of the pair and its bias. At
code 46 the pair moves about 10 uA of its 120 uA tail to IIN, so the
regulator's row falls by that much and the mirror's rises by about six times
as much. The IREF row is the current into the pin, the 10 uA source less the
0.08 uA that its 10 MOhm source resistance takes, while `idd_ua` adds a flat
10 uA. Both codes stay under the 900 uA of the `supply_current` and
`supply_current_top_code` rows, by 157 and 104 uA.

`make supply-split` made these figures at commit 309b569 on the extracted view;
the cells and benches of the osc run have not changed since. `doc/supply_split.py` reads
`benches/osc.sp` and `cells/aarxo.spice` when the
target runs, and writes the osc bench's circuit with a copy of the macro in
which a 0 V source sits between VDD and every instance on it, and between IREF
and the bias block. The osc bench itself runs beside it at the same conditions
for `idd_ua`. The script fails if the blocks miss the current of their own
run's VDD source by more than 0.01 uA, which would mean that something on VDD
is not sensed, or if their sum misses `idd_ua` by more than 5 uA. Only tt was
run. Before the regulator's tail and the positive-peak follower were cut, the
same target gave 883.7 uA at code 32 and 938.5 uA at code 46, with the
detector at 275 uA and the regulator at 180 uA.

## Trim logic

The trim logic's rows run once, at no process corner of the macro. The logic
bench runs `rtl/xo_trim.sv` around the model in Verilator through eleven cases
(`doc/trim_logic.md`), and the flow times its own slow corner (ss, 100 C, 1.60
V) and fast corner (ff, -40 C, 1.95 V) with a 5% derate, `clk_ref` at 50 MHz and
`clk_osc` at 30 MHz.

| Parameter | Value | Unit | Conditions | Run, view | Status |
|---|---|---|---|---|---|
| Logic bench failures | 0 | failures | eleven cases, offsets -25 to +25 ppm, lost and missing clock, reset and start during a search | CI run, trim_logic, RTL on the model | met (0) |
| Unknown outputs after reset | 0 | outputs | seven moments around reset, Icarus | CI run, trim_reset, RTL | met (0) |
| Worst setup slack, slow corner | 2.576 | ns | | CI run, trim_flow, routed | met (at least 0) |
| Worst setup slack, fast corner | 11.877 | ns | | CI run, trim_flow, routed | met (at least 0) |
| Worst hold slack, slow corner | 0.677 | ns | | CI run, trim_flow, routed | met (at least 0) |
| Worst hold slack, fast corner | 0.088 | ns | | CI run, trim_flow, routed | met (at least 0) |
| Routing violations | 0 | violations | after detailed routing | CI run, trim_flow, routed | met (0) |
| Design area | 16413 | um^2 | 42% utilization | CI run, trim_flow, routed | for information |

The Liberty files stop at 100 C, so the 125 C end of the macro's range is not
timed.

## Phase noise

The phase-noise figure is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient. `benches/phase_noise.sp`
wires the macro's blocks as the top level does and holds them at five core
currents over the regulated range (amplitude loop opened by a noiseless DC
source at the detector output, the mirror output held at the regulated XO level
of 0.4 V) with the real crystal's ESR and C0 in place and its motional arm left
out. `benches/phase_noise.py` then adds three parts:

    L(fm) = F k T / (2 Ps) * (f0 / (2 QL fm))^2  +  vn,XI^2 / Vpk^2  +  (1/2) (df/dI * in(fm) / fm)^2

The first is Leeson's resonator term. F k T = en^2 / (4 Rm), where en is the
noise in series with the motional arm at 24 MHz (the ESR's thermal noise and all
that the core, the bias resistor, the banks, the detector and the squarer put on
XI and XO). Ps = Rm Im^2 / 2 is the carrier power in the ESR, with the motional
current Im taken from XI at 0.5 Vpp, the lowest amplitude that the amplitude row
allows, so the term is an upper bound. QL = w0 Lm / (2 Rm), about 10,400, since
in regulation the core's negative resistance equals the ESR and loads the arm as
much again. The second is Leeson's floor, taken where the squarer sees it, as
the noise on XI against XI's peak. The third stands in for Leeson's flicker
corner: the core current's noise at the offset (mirror, regulator, detector and
reference) moves the frequency through df/dI, the pushing that the core's gm
causes through C0 in the Pierce network.

At 10 kHz the crystal's half bandwidth (f0 / 2 QL, about 1.2 kHz) is well below
the offset. The pushed part is the largest at all five corners. The figure is
the worst of the five currents, which is the highest (about 340 uA) at every
corner. That is above every corner's regulated current at ESR 80 Ohm (165 to
313 uA in the amp_loop runs of the CI run), so the figure bounds the estimate at
the regulated point.

| Corner | Total | Resonator | Floor | Pushed | df/dI | Core current noise at 10 kHz |
|---|---|---|---|---|---|---|
| tt | -151.5 | -164.3 | -169.6 | -151.8 | 2.8 Hz/uA | 130.5 pA/rtHz |
| ss_cold | -158.7 | -164.4 | -169.8 | -160.5 | 1.0 Hz/uA | 128.3 pA/rtHz |
| ss_hot | -157.7 | -167.2 | -172.1 | -158.4 | 1.5 Hz/uA | 113.4 pA/rtHz |
| ff_cold | -148.2 | -161.4 | -166.7 | -148.5 | 3.7 Hz/uA | 146.0 pA/rtHz |
| ff_hot | -151.0 | -165.4 | -170.4 | -151.2 | 3.1 Hz/uA | 123.8 pA/rtHz |

Totals and parts are in dBc/Hz at 10 kHz, from the phase_noise runs of the CI
run (extracted). Not included are the cyclostationary upconversion of the core's
own flicker noise, the squarer's and the clock buffer's jitter, and any noise on
VDD.

## Curves

![Frequency against load code](frequency_code.png)

Pulled frequency with the real crystal against the load code at tt, from the
transistors (.ac reactance at the regulated point) and from the model. The two
agree within 0.067 ppm. A crystal that is exactly 24 MHz at 10 pF runs at +141
ppm at code 0 and -48 ppm at code 63, and a step near 24 MHz is 2.0 to 2.5 ppm.
From the model run at tt of the CI run (model bench, model against extracted).

![Regulated XI amplitude against ESR](amplitude_esr.png)

Regulated XI amplitude against the crystal's ESR at the five corners, each at
its own supply. From the amplitude row of the CI run's values table (osc bench,
scaled crystal, extracted).

![XI at start-up](startup.png)

XI from the start of a 1 us supply ramp, tt, ESR 80 Ohm, scaled crystal. The
dashed line is where the peak-to-peak swing stays within 5% of its final 0.614
Vpp (13.4 us). The deck steps at most 0.5 ns. From `doc/plot_startup.sp` in the
plots run (extracted).

![Core current per volt of supply ripple](supply_rejection.png)

Core current per volt of ripple on VDD from 1 kHz to 10 MHz at about 210 uA (213
uA with the loop opened, 209 uA with the control held), tt, with the mirror
output at the regulated XO level. With the regulator's control held, as in the
mirror_supply row, the ripple reaches the core current through the mirror and
the regulator alone: 1.1 uA/V at 1 kHz and 1.5 to 1.7 uA/V from 10 to 50 kHz
(about 0.8% of the core current per volt), rising above 100 kHz as the mirror's
loops lose gain, to 16 uA/V at 1 MHz. With the amplitude loop opened at the
detector output instead, the detector's supply coupling adds 22 to 30 uA/V from
1 kHz to 1 MHz. Above about 4 MHz both curves meet. From `doc/plot_mirror.sp` in
the plots run (extracted mirror).

![Core current noise](mirror_noise.png)

Noise of the core current from 1 kHz to 10 MHz at 213 uA, tt, amplitude loop
opened at the detector output, bench reference included. It is 94 pA/rtHz at 10
kHz, where flicker noise dominates, and 36 pA/rtHz at 100 kHz. The plot's title
gives 209 uA, the control-held point of the supply curve. From the same run of
`doc/plot_mirror.sp` (extracted mirror).

## Integration notes

**IREF.** The macro sinks 10 uA into an NMOS diode on the IREF pin, which sits
at 0.799 to 0.855 V. A PMOS reference source on the chip therefore keeps at
least 0.765 V of headroom at a 1.62 V supply. IREF must ramp up together with
VDD, because the power-on reset and the bias filters' start-up bypasses time
themselves from it. Its noise reaches the core current through the NB line,
which is filtered below about 2.5 kHz. The figures above use a source of 10 MOhm
in parallel with 1 pF, and a noisier reference adds to the mirror noise.

**Load code.** B0..B5 set both banks together, equal on XI and XO. The effective
load between the pins, C0 excluded, runs from 5.39 to 6.83 pF at code 0 to 12.91
to 16.97 pF at code 63 over the five corners, in steps of 0.127 to 0.201 pF. At
the start-up current the code nearest 10 pF is 37 at tt and moves from 27
(ss_hot) to 51 (ff_cold), the codes of the rneg runs. In regulation a crystal
that is exactly 24 MHz at 10 pF is trimmed to code 32 at tt, 25 at ss_hot and 40
at ff_cold (the trim runs at 0 ppm). All of these come from the CI run of
23ebafc. The code is therefore found per part by the trim and not fixed in the
design. The bank's switches must see static levels, since a code change while
running moves the frequency at once.

**Supply ripple.** Ripple on VDD reaches the core current mostly through the
detector, 26 to 38 uA/V between 1 kHz and 1 MHz at tt (the supply curve). The
pushing that the phase-noise runs find, about 2.8 Hz per uA of core current at
tt, turns that into 0.003 to 0.0045 ppm of frequency per mV of ripple
(estimate).

**Crystal.** A 24 MHz fundamental crystal specified at 10 pF load, with C0 up to
2 pF and ESR up to 80 Ohm. The start-up negative resistance is at least 506 Ohm
at 10 pF (ff_hot, CI run of 23ebafc), 6.3 times the highest ESR. XI swings 0.577
to 0.819 Vpp. The phase-noise runs put 37 to 54 uW into an 80 Ohm crystal at 0.5
Vpp on XI (1.16 mA peak of motional current at ss_hot). Scaled by the square of
the swing to each corner's regulated amplitude at ESR 80 Ohm, that is at most
about 90 uW (ss_hot, 0.646 Vpp), an estimate. The crystal's drive-level rating
must cover this.

**Trim.** The trim logic needs CLK on its clk_osc input, its code output on
B0..B5 during the search, and a tester reference better than 0.1 ppm.
`doc/trim_procedure.md` gives the window, the target, the timing and what to do
on `error`. The search takes about 1.4 s with a 175 ms gate. Wait at least 10 ms
after power-up before starting it.

**Power-up.** Ramp VDD and IREF together. The power-on reset holds the regulated
latch low while the supply still rises, on ramps of 10 us to 10 ms (the
`power_up_reg` row), and the figures above use a 1 us ramp. In an osc run with
a 100 us ramp at ff_hot, made outside CI and run to 250 us, REG set at 110 us
with VDD at 1.98 V, and at the end NB sat 0.14 mV from the diode and XI swung
0.661 Vpp.

The detector's release delay empties whenever RUN is low, so every start of the
amplitude loop begins with the detector's bypasses closed and VSET tied to its
replica. After the supply and IREF were off for 5 us in regulation, XI came back
to 0.7615 Vpp at tt (ESR 20 Ohm, code 29) against 0.755 Vpp before, with VSET
0.95 mV from its replica (`amplitude_after_interruption`, CI run of 23ebafc). At
ss_cold the power-on reset did not release the latch within 38 us of such a
return, and the core stayed at its start-up current, with XI at 0.806 Vpp
(outside CI, listed in `signoff/pending`).
