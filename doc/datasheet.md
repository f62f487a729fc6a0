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
(`rtl/xo_trim.sv`) and then held on B0..B5; `doc/trim_procedure.md` gives the
steps.

Every figure below names the run and the view that produced it. "Extracted"
means that the run simulated the drawn core and mirror from their extracted
netlists (capacitance only) with the other blocks on their schematics. Figures
marked as estimates are not simulations of the quantity itself.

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
| IREF | | 10 | | uA | from a source that stays in compliance with the pin at up to 0.85 V |
| Crystal frequency | | 24 | | MHz | fundamental, at 10 pF load |
| Crystal motional capacitance | | 4 | | fF | |
| Crystal shunt capacitance C0 | | 2 | | pF | |
| Crystal ESR | 20 | | 80 | Ohm | verified at both ends |
| Crystal offset at 10 pF | -25 | | 25 | ppm | the range that the trim search is specified for |
| B0..B5 drive | | | | | static CMOS levels at VDD, driven by sky130_fd_sc_hd__buf_2 in the benches |
| CLK load | | | | | four sky130_fd_sc_hd__inv_2 inputs and 20 fF, as in the benches |

## Electrical characteristics

The runs are:

* **CI run**: the clean-clone `.ci/run` of commit 4132e32, from the run logs of
  each bench (the run's report was not written, and one bank mismatch sample had
  not finished). Min and max are over the five sign-off corners (tt at 1.8 V and
  27 C; ss at 1.62 V and ff at 1.98 V, each at -40 and 125 C) and, where the row
  says so, the 1.62 V runs and both ESRs. Typ is tt at 1.8 V. The core and the
  mirror are extracted in all of these rows. Transients use the scaled bench crystal
  (Cm 0.4 pF, same frequency and ESR), so start-up and regulation settle in a
  few hundred cycles.
* **PN run**: `signoff sim signoff/aarxo.toml phase_noise --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` at commit 59cc548, core and
  mirror extracted.

| Parameter | Min | Typ | Max | Unit | Conditions | Run, view | Status |
|---|---|---|---|---|---|---|---|
| Clock frequency, untrimmed | 23.926 | 23.978 | 24.020 | MHz | scaled crystal, code 32, ESR 20 and 80 Ohm | CI run, osc, extracted | met (23.76 to 24.24) |
| Frequency error after trim | | | 2 | ppm | crystal offsets -25 to +25 ppm, on the model | trim bench | pending, not built yet |
| Model against transistors | | | 2 | ppm | all 64 codes, real crystal | model bench | pending, not built yet |
| Start-up, end of supply ramp to XI within 5% | 263 | 307 | 390 | cycles | scaled crystal, ESR 20 and 80 Ohm | CI run, osc, extracted | met (at most 500) |
| Start-up with the real crystal | | 0.7 | | ms | estimate: the scaled crystal's 7 us from the end of XI's bias settling to a settled swing (tt, see the start-up curve), times the ratio of motional inductances, 97 | start-up curve below, extracted | estimate |
| XI amplitude, regulated | 0.576 | 0.609 | 0.808 | Vpp | ESR 20 and 80 Ohm, nominal and 1.62 V supply; typ at ESR 80 | CI run, osc, extracted | met (0.5 to 0.9) |
| XI amplitude, 8 mismatch samples | 0.609 | | 0.757 | Vpp | tt, 1.62 V, ESR 20 and 80 Ohm | CI run, osc, extracted | met (0.5 to 0.9) |
| Negative resistance, start-up current | 595 | 743 | 892 | Ohm | 24 MHz, code nearest 10 pF, C0 included | CI run, rneg, extracted | met (at least 400) |
| Supply current, regulated | | 882 | | uA | tt, 1.8 V, 27 C, ESR 80 Ohm, IREF included | CI run, osc, extracted | met (at most 900) |
| Supply current, regulated, all corners | 693 | | 975 | uA | ESR 20 and 80 Ohm; 975 at ss_hot, ESR 80 | CI run, osc, extracted | for information |
| Mirror output current noise at 100 kHz | | 45.6 | 49.6 | pA/rtHz | 40 to 340 uA, worst point; bench reference included | CI run, mirror_noise, extracted | met (at most 50) |
| Mirror output change over 1.62 to 1.98 V | | 0.35 | 0.49 | % | DC, regulator control held, 40 to 360 uA | CI run, mirror_supply, extracted | met (at most 0.5) |
| Mirror loops, least phase margin | 47.7 | 53.0 | | deg | start-up current and floor | CI run, mirror_loops, extracted | met (at least 45) |
| Amplitude loop phase margin, scaled crystal | 84.6 | 87.9 | | deg | ESR 20 and 80 Ohm | CI run, amp_loop, extracted | met (at least 45) |
| Amplitude loop phase margin, real crystal | 82.2 | 98.7 | | deg | ESR 20 and 80 Ohm | CI run, amp_loop, extracted | met (at least 45) |
| Effective load at code 0 | 5.52 | 6.24 | 6.95 | pF | 40 and 360 uA of core current, worst | CI run, bank, extracted | met (at most 7) |
| Effective load at code 63 | 13.09 | 14.54 | 17.30 | pF | as above | CI run, bank, extracted | met (at least 13) |
| Smallest load step | 0.118 | 0.140 | | pF | as above, and 7 mismatch samples | CI run, bank, extracted | met (monotonic) |
| Largest load step | | 0.164 | 0.194 | pF | as above | CI run, bank, extracted | unmet (at most 0.12), out of reach with equal MIM units (R1) |
| Mirror headroom at 1.62 V | 353 | 406 | | mV | compliance less the highest XO voltage | CI run, osc, extracted | met (at least 0) |
| Mirror headroom, 8 mismatch samples | 394 | | | mV | tt, 1.62 V | CI run, osc, extracted | met (at least 0) |
| IREF pin voltage | 0.80 | 0.83 | 0.85 | V | regulated | CI run, osc, extracted | for information |
| IREF headroom, VDD less the pin | 0.765 | 0.792 | | V | 1.62 V | CI run, osc, extracted | met (at least 0.4) |
| Highest voltage on an off bank plate | | 1.56 | 1.74 | V | start-up included | CI run, osc, extracted | met (at most 1.98) |
| Duty cycle of CLK | 48.6 | 50.5 | 50.9 | % | | CI run, osc, extracted | met (45 to 55, stretch) |
| Phase noise at 10 kHz | | -151.8 | -148.6 | dBc/Hz | estimate, real crystal, ESR 80 Ohm, 120 to 340 uA, worst point | PN run, phase_noise, extracted | met as an estimate (at most -135, stretch); worst at ff_cold |
| REG low after slow supply ramps | | | | | 10 us, 100 us and 1 ms ramps, no crystal | CI run, power_up, extracted | unmet at ff_hot (REG 1.98 V after 100 us and 1 ms), open (R16) |
| Detector bypasses open by the end of the osc window | | | | | 25 us window | CI run, osc, extracted | unmet at every corner, open (R17) |

The amplitude and the VSET error that osc reports are taken before the
detector's gate-bias and VSET bypasses open, about 25 us after REG. A 60 us run
at tt, 1.62 V and ESR 80 Ohm found VSET 47 mV from the replica after the
release, relaxing over about 1.2 ms, so the settled amplitude can differ from
the figures above until R17 is closed.

## Phase noise

The phase-noise figure is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient. `benches/phase_noise.sp`
wires the macro's blocks as the top level does and holds them at five core
currents over the regulated range (amplitude loop
opened by a noiseless DC source at the detector output, the mirror output held
at the regulated XO level of 0.4 V) with the real crystal's ESR and C0 in place
and its motional arm left out. `benches/phase_noise.py` then adds three parts:

    L(fm) = F k T / (2 Ps) * (f0 / (2 QL fm))^2  +  vn,XI^2 / Vpk^2  +  (1/2) (df/dI * in(fm) / fm)^2

The first is Leeson's resonator term. F k T = en^2 / (4 Rm), where en is the
noise in series with the motional arm at 24 MHz (the ESR's thermal noise and all
that the core, the bias resistor, the banks, the detector and the squarer put on
XI and XO). Ps = Rm Im^2 / 2 is the carrier power in the ESR, with the motional
current Im taken from XI at 0.5 Vpp, the lowest amplitude that the amplitude row
allows, so the term is an upper bound. QL = w0 Lm / (2 Rm), about 10,400, since in
regulation the core's negative resistance equals the ESR and loads the arm as
much again. The second is Leeson's floor, taken where the squarer sees it, as
the noise on XI against XI's peak. The third stands in for Leeson's flicker
corner: the core current's noise at the offset (mirror, regulator, detector and
reference) moves the frequency through df/dI, the pushing that the core's gm
causes through C0 in the Pierce network.

At 10 kHz the crystal's half bandwidth (f0 / 2 QL, about 1.2 kHz) is well below
the offset. The pushed part is the largest at all five corners, and the figure is
the worst of the five currents, always the highest (340 uA). That is above
every corner's regulated current at ESR 80 Ohm (156 to 299 uA in the amp_loop
runs of the CI run), so the figure bounds the estimate at the regulated point:

| Corner | Total | Resonator | Floor | Pushed | df/dI | Core current noise at 10 kHz |
|---|---|---|---|---|---|---|
| tt | -151.8 | -164.3 | -169.7 | -152.1 | 2.7 Hz/uA | 130 pA/rtHz |
| ss_cold | -159.0 | -164.4 | -169.9 | -161.0 | 1.0 Hz/uA | 129 pA/rtHz |
| ss_hot | -157.9 | -167.2 | -172.2 | -158.7 | 1.4 Hz/uA | 114 pA/rtHz |
| ff_cold | -148.6 | -161.5 | -166.7 | -148.9 | 3.5 Hz/uA | 146 pA/rtHz |
| ff_hot | -151.3 | -165.4 | -170.6 | -151.6 | 3.0 Hz/uA | 124 pA/rtHz |

Totals and parts are in dBc/Hz at 10 kHz, from the PN run. Not included are
the cyclostationary upconversion of the core's own flicker noise, the squarer's
and the clock buffer's jitter, and any noise on VDD.

## Curves

![Regulated XI amplitude against ESR](amplitude_esr.png)

Regulated XI amplitude against the crystal's ESR at the five corners, at their
own supply and at 1.62 V. From the osc runs of the CI run (osc bench, scaled
crystal, extracted).

![XI at start-up](startup.png)

XI from the start of a 1 us supply ramp, tt, ESR 80 Ohm, scaled crystal. The
dashed line is where the peak-to-peak swing stays within 5% of its final
0.61 Vpp (14 us). From `doc/plot_startup.sp` at tt in `make plots` at commit
4a0ec86, extracted.

![Core current per volt of supply ripple](supply_rejection.png)

Core current per volt of ripple on VDD from 1 kHz to 10 MHz at 210 uA, tt, with
the mirror output at the regulated XO level. With the regulator's control held,
as in the mirror_supply row, the ripple reaches the core current through the
mirror and the regulator alone: 1 to 1.6 uA/V (under 0.8% of the core current
per volt) up to 50 kHz, rising above 100 kHz as the mirror's loops lose gain. With
the amplitude loop opened at the detector output instead, the detector's
supply coupling adds 25 to 40 uA/V from 1 kHz up. Above about 4 MHz both curves
meet. From `doc/plot_mirror.sp` at tt in `make plots` at commit 4a0ec86,
extracted mirror.

![Core current noise](mirror_noise.png)

Noise of the core current from 1 kHz to 10 MHz at 210 uA, tt, amplitude loop
opened at the detector output, bench reference included. It is 93 pA/rtHz at
10 kHz, where flicker noise dominates, and 36 pA/rtHz at 100 kHz. From
the same run of `doc/plot_mirror.sp`.

The frequency-against-code curve of the model and the transistors is drawn by
`make plots` from the model bench's log once that bench exists. It does not
exist yet, so the curve is not shown.

## Integration notes

**IREF.** The macro sinks 10 uA into an NMOS diode on the IREF pin, which sits
at 0.80 to 0.85 V. A PMOS reference source on the chip therefore keeps at least
0.765 V of headroom at a 1.62 V supply. IREF must ramp up together with VDD,
because the power-on reset and the bias filters' start-up bypasses time
themselves from it. Its noise reaches the core current through the NB line,
which is filtered below about 2.5 kHz. The figures above use a source of 10 MOhm
in parallel with 1 pF, and a noisier reference adds to the mirror noise.

**Load code.** B0..B5 set both banks together, equal on XI and XO. The
effective load between the pins, C0 excluded, runs from at most 7 pF at code 0
to at least 13 pF at code 63 at all five corners, in steps of 0.12 to 0.19 pF. The
code nearest 10 pF is 40 at tt and moves from 29 (ss_hot) to 52 (ff_cold), so
the code is found per part by the trim and not fixed in the design. The bank's
switches must see static levels, since a code change while running moves the
frequency at once.

**Supply ripple.** Ripple on VDD reaches the core current mostly through the
detector, 25 to 40 uA/V between 1 kHz and 1 MHz at tt. The pushing that the
phase-noise run finds, about 2.7 Hz per uA of core current at tt, turns that
into about 0.003 ppm of frequency per mV of ripple (estimate).

**Crystal.** A 24 MHz fundamental crystal specified at 10 pF load, with C0 up
to 2 pF and ESR up to 80 Ohm. The start-up negative resistance is at least
595 Ohm at 10 pF, 7.4 times the highest ESR. XI swings 0.58 to 0.81 Vpp. The
phase-noise run puts about 1.1 mA peak of motional current and 46 uW in an
80 Ohm crystal at 0.5 Vpp on XI, so about 120 uW at 0.8 Vpp (estimate, since
the power goes as the square of the swing). The crystal's drive-level rating
must cover this.

**Trim.** The trim logic needs CLK on its clk_osc input, its code output on
B0..B5 during the search, and a tester reference better than 0.1 ppm.
`doc/trim_procedure.md` gives the window, the target, the timing and what to do
on `error`. The search takes about 1.4 s with a 175 ms gate. Wait at least
10 ms after power-up before starting it.

**Power-up.** Ramp VDD and IREF together. With a supply ramp of 100 us or more
at the fast, hot corner the power-on reset does not hold the regulated latch
(R16, open), so the macro then starts with its bias filters in circuit. The
start-up time above holds for a 1 us ramp.
