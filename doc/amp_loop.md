# Amplitude loop margin

The `amp_loop` bench gives the phase margin of the amplitude loop with the scaled and the real crystal. It
does not simulate the crystal. It measures the three blocks of the loop on their own, at the corner, and
composes the loop gain from them. `benches/amp_loop.py` runs the decks through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` and prints `pm_scaled_deg` and `pm_real_deg`, each the worst over ESR 20 and 80 Ohm
and over both directions of the detector's step.

## Method

Near the regulated point the XI amplitude A obeys dA/dt = A (R_n(I, A) - Rm) / (2 Lm), where R_n is the
large-signal negative resistance of the circuit between the crystal pins and I is the core current. With
R_n = Rm at the operating point (I0, A0), a small change of I moves A through one pole:

| Quantity | Value |
|---|---|
| envelope pole | p_env = A0 \|dR_n/dA\| / (2 Lm) |
| plant gain, A per I | K = (dR_n/dI) / \|dR_n/dA\| |
| envelope path | P(s) = K p_env / (s + p_env), A per I |
| loop gain | L(s) = -g_reg(s) [H_det(s) P(s) + H_dc(s) (G_I(s) + G_A(s) P(s))] |

g_reg is the small-signal transconductance from VDET to the core current and H_det the detector's response
from XI amplitude to VDET - VSET, which is what the pair sees, and is negative. The detector couples dg's
positive peak into VSET above 270 Hz, so VSET takes part in H_det and H_dc, while VSET's DC level is the
replica's. The crystals differ only in Lm (113.6 uH scaled, 10.998 mH
real), so one set of block runs gives both margins.

The second term is XI's DC level. The detector is AC-coupled with a 400 Hz corner, so VDET follows XI's DC
level as well as its swing, and so does VSET through the positive peak. H_dc is what is left of it in
VDET - VSET. That level moves with the core current (G_I) and with the
swing (G_A), because the core runs class C and its gate settles through the 50 kOhm bias resistor. The
envelope model alone misses this path, and the set-point step below shows that it matters.

The three runs are:

1. **Negative resistance** (`amp_loop_rn.sp`). The core, both pin loads and banks at code 32, the mirror and
   the crystal's shunt capacitance, with a 24 MHz sinusoidal current between XI and XO in place of the
   motional arm. The mirror's input is fed with I/5, so the core sees the mirror's own output impedance.
   Three core currents (40, 120 and 360 uA) each get two runs, with drives for about 0.5 and 0.85 Vpp on
   XI. R_n is the real part of the fundamental of V(XI, XO) over the drive current, in the last 24 cycles
   of an 8 us run. XI's DC level falls by up to 0.3 V as the core turns class C, through the bias
   resistor, which took more than 10 us at ss_hot when it was 200 kOhm. A 5 kOhm bench switch across it brings it
   there in the first 3 us and then opens. No DC current flows in it at rest, so it moves no operating
   point. The point counts only if R_n moved by less than 1 Ohm (or 2%) and the swing by less than 0.5%
   over the 24 cycles before.
2. **Detector** (`amp_loop_det.sp`). The detector on its own bias lines in the regulated state, with XI
   driven by a 24 MHz carrier whose amplitude steps through 0.4 to 1.0 Vpp. The static levels give VDET(A).
   A 5% step up and back down at 0.7 Vpp gives H_det(f) from the one-cycle mean of VDET, as
   H(s) = s times the integral of the step response plus its final value, and each direction is composed
   separately. A 10 mV step of XI's DC level gives H_dc(f) the same way. Static levels use VDET alone,
   because VSET's DC level does not follow the swing.
3. **Regulator and mirror** (`amp_loop_reg.sp`). Bias, detector (for VSET), regulator and mirror with the
   loop opened by a noiseless DC source at VDET, which also carries the AC input. A DC sweep gives the
   core current against VDET, and `.ac` at eight currents from 30 to 450 uA gives g_reg(f).

4. **XI's DC level** (`amp_loop_rn.sp` again). At each ESR's operating point, one run steps the core current
   by -5% and another steps the drive by +5%, 7 us after the start. The one-cycle mean of XI over the
   following 5 us gives G_I(f) and G_A(f). The level is still creeping at the end of that record, so below
   about 30 kHz these responses are somewhat low.

The operating point at each ESR solves R_n(I(VDET(A)), A) = Rm on those tables, with R_n linear in A
between the two levels and quadratic in ln(I) through the three nearest currents. The bench prints A0 and
I0 for each ESR (`a0_esr80_vpp`, `i0_esr80_ua`), which are the amplitude and core current that the osc
bench should settle at, and the crossover frequency of each case.

## Results

Schematic runs of the bench, each 3 to 4 CPU-minutes. The margins are the worse of the detector's two step
directions, and the crossover is the scaled crystal's at ESR 80 Ohm.

| Corner | A0, ESR 20 / 80 (Vpp) | I0, ESR 20 / 80 (uA) | Scaled margin, ESR 20 / 80 (deg) | Real margin, ESR 20 / 80 (deg) | Crossover (kHz) |
|---|---|---|---|---|---|
| tt | 0.789 / 0.655 | 89 / 218 | 90.7 / 90.5 | 120.2 / 92.3 | 394 |
| ss_cold | 0.744 / 0.624 | 92 / 246 | 91.7 / 85.3 | 80.0 / 80.6 | 388 |
| ss_hot | 0.848 / 0.687 | 138 / 314 | 97.9 / 101.0 | 123.4 / 107.2 | 259 |
| ff_cold | 0.717 / 0.599 | 64 / 160 | 89.2 / 84.5 | 115.1 / 64.4 | 501 |
| ff_hot | 0.869 / 0.709 | 93 / 210 | 94.5 / 90.9 | 119.5 / 106.7 | 336 |

The ss_cold and ff_cold rows were run just before the last noise changes of the detector (larger VSET and
load-bias filter capacitors, 120 uA instead of 80 uA in the positive-peak follower). The previous revision,
without the positive peak in VSET, gave 28.9 and -31.7 deg at tt, 0.1 and -7.6 deg at ss_cold and 2.4 and
-31.9 deg at ff_cold (scaled and real, ESR 80 Ohm).

The static amplitudes span 0.599 to 0.869 Vpp, so the set point sits about 0.035 Vpp high for the 0.5 to
0.9 Vpp window, and ff_hot at ESR 20 Ohm has the least room.

## Cross-check with a set-point step

`benches/amp_loop_step.sp` is the osc bench's circuit with a source between the detector's VDET and the
regulator's input that steps by -20 mV at 45 us, once the oscillator and the detector's bypass have settled,
which lowers the set point. It runs outside the sign-off (60 us of the scaled crystal at ESR 80 Ohm, about
7 minutes), from the osc bench's header at the corner. The XI envelope's overshoot is compared with the
margin of the composed loop.

The first run was made on the previous revision of the detector, whose VSET was the filtered replica alone.
The run at tt (schematic) settled at 0.600 Vpp before the step, against 0.611 Vpp from the static loop of
the bench. A -20 mV step took the swing to 0.5725 Vpp, and the envelope overshot by 54% (0.558 Vpp at 0.9 us)
and rang at about 750 kHz for three periods before it settled, 3.5 us after the step. XI's DC level rang
with it by 25 mV, as large as the swing's own share of VDET.

| Model at tt, ESR 80 Ohm | Scaled-crystal margin | Crossover | Overshoot of a set-point step |
|---|---|---|---|
| envelope path alone | 94 deg | 246 kHz | none |
| with XI's DC level | 29 deg | 163 kHz | 43% for a second-order loop |
| transient, `amp_loop_step.sp` | about 22 deg (second-order equivalent) | | 54% |

So the bench composes both paths. With them, the real crystal's margin at tt and ESR 80 Ohm is -32 deg. Between
about 0.4 and 30 kHz the path from the core current through XI's DC level back to VDET has a loop gain of
about 1.2 of its own, with the sign of positive feedback: a lower current needs a lower gate level in class C,
which lowers VDET and the current further. The scaled crystal's envelope path is four times stronger there,
but the real crystal's envelope pole sits 100 times lower, so the real loop crosses over inside that band.
The first cut's detector had its coupling corner near 130 kHz, which blocked this path. The mirror noise row
rules out a corner that high, so the detector now rejects XI's DC level another way. A second follower on dg,
an NMOS one that holds the positive peak, is coupled into VSET through the 60 pF of VSET's filter. VSET's DC
level is still the replica's, but above the filter's corner VSET moves with dg's positive peak, so XI's DC
level and the gate-bias network's noise are common to both inputs of the pair, and the swing counts twice.

The step run was repeated on this revision at tt, ESR 80 Ohm, with IREF ramped along with the supply
(`signoff sim` of `amp_loop_step` at tt, schematic, with the core and mirror extracted). The swing fell from
0.622 to 0.602 Vpp within 1 us of the step and then crept by 0.4 mV more over 13 us. The largest excursion past
the final value was 0.9% of the step, inside the cycle-to-cycle ripple, so there is no overshoot to read. That
agrees with the bench, which gives 90 deg for the scaled crystal and 92 deg for the real one at tt; a
second-order loop shows no overshoot above about 76 deg.

