# Amplitude loop margin

The `amp_loop` bench gives the phase margin of the amplitude loop with the scaled and the real crystal. It
does not simulate the crystal. It measures the blocks of the loop on their own, at the corner, and
composes the loop gain from them from 1 Hz to 10 MHz. `benches/amp_loop.py` runs the decks through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and prints `pm_scaled_deg` and `pm_real_deg`, each the worst
over ESR 20 and 80 Ohm, over both directions of the detector's step and over every unity crossing of the
loop gain.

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
from XI amplitude to VDET - VSET, which is what the pair sees, and is negative. VDET follows dg's
negative peak. VSET is held at the replica's level through 20 MOhm, and its 60 pF filter capacitor
returns to dg's positive peak (pk), so above the filter's corner near 130 Hz VSET follows pk as well.
The swing therefore counts twice in VDET - VSET above that corner and once below it. The crystals differ
only in Lm (113.6 uH scaled, 10.998 mH real), so one set of block runs gives both margins.

The second term is XI's DC level. It reaches dg through the 30 pF coupling capacitor, whose 13 MOhm gate
bias puts a high-pass corner near 400 Hz, and from dg it reaches VDET through the negative-peak follower
and VSET through pk and VSET's filter. Above both corners the two inputs of the pair move together and
H_dc is the small rest of their difference. Below VSET's corner only VDET moves, so H_dc has a band-pass
near sqrt(400 x 130) = 230 Hz that peaks at about 0.22 V/V. XI's level moves with the core current (G_I)
and with the swing (G_A), because the core runs class C and its gate settles through the 50 kOhm bias
resistor. The envelope model alone misses this path, and the set-point step below shows that it matters.

The runs are:

1. **Negative resistance** (`amp_loop_rn.sp`). The core, both pin loads and banks at code 32, the mirror and
   the crystal's shunt capacitance, with a 24 MHz sinusoidal current between XI and XO in place of the
   motional arm. The mirror's input is fed with I/5, so the core sees the mirror's own output impedance.
   Three core currents (40, 120 and 360 uA) each get two runs, with drives for about 0.5 and 0.85 Vpp on
   XI. R_n is the real part of the fundamental of V(XI, XO) over the drive current, in the last 24 cycles
   of an 8 us run. XI's DC level falls by up to 0.3 V as the core turns class C, through the bias
   resistor, which took more than 10 us at ss_hot when it was 200 kOhm. A 5 kOhm bench switch across it
   brings it there in the first 3 us and then opens. No DC current flows in it at rest, so it moves no
   operating point. The point counts only if R_n moved by less than 1 Ohm (or 2%) and the swing by less
   than 0.5% over the 24 cycles before.
2. **Detector transient** (`amp_loop_det.sp`). The detector on its own bias lines in the regulated state,
   with XI driven by a 24 MHz carrier whose amplitude steps through 0.4 to 1.0 Vpp. The static levels give
   VDET(A), from VDET alone, because VSET's DC level does not follow the swing. A 5% step up and back down
   at 0.7 Vpp gives the responses of VDET and of VSET to the swing, each from its one-cycle mean as
   H(s) = s times the integral of the step response plus its final value, and each direction is composed
   separately. A 10 mV step of XI's DC level gives their responses to the level the same way.
3. **Detector `.ac`** (`amp_loop_det_ac.sp`). The same circuit in the same state with XI held at its DC
   level (0.45 V) and no carrier, from 1 Hz to 1 MHz, with VDET, VSET and pk as outputs. pk is the only
   inner net that the bench probes. If the detector loses it, ngspice reports no such vector and the
   bench fails.
4. **Regulator and mirror** (`amp_loop_reg.sp`). Bias, detector (for VSET), regulator and mirror with the
   loop opened by a noiseless DC source at VDET, which also carries the AC input. A DC sweep gives the
   core current against VDET, and `.ac` at eight currents from 30 to 400 uA gives g_reg(f) from 1 Hz to
   100 MHz. At tt it stays within 1% of its 1 Hz value up to 10 kHz, and the bench uses no value outside
   the sweep.
5. **XI's DC level** (`amp_loop_rn.sp` again). At each ESR's operating point one run steps the core
   current by -5% and another steps the drive by +5%, 7 us after the start, and a third takes no step.
   G_I(f) and G_A(f) come from the one-cycle mean of XI in each stepped run less that of the third, over
   the 10 us after the step.

The operating point at each ESR solves R_n(I(VDET(A)), A) = Rm on those tables, with R_n linear in A
between the two levels and quadratic in ln(I) through the three nearest currents. The bench prints A0 and
I0 for each ESR (`a0_esr80_vpp`, `i0_esr80_ua`), which are the amplitude and core current that the osc
bench should settle at, and for each case the envelope pole (`pole_real_esr80_hz`), the crossover
frequency (`fc_real_esr80_down_khz`) and the XI-level path's size against the swing path at the
crossover (`level_share_real_esr80_down`).

### Slow paths of the detector

A step record of a few microseconds shows only the value that the step has reached by its end, so below
about 100 kHz it cannot see a corner at 130 or 400 Hz. Both slow networks are linear RC, so we take them
from the `.ac` and join it to the step records at 40 kHz, where the records are still valid and the slow
networks have finished. Below the join:

- VDET and VSET per volt of XI's level each follow the `.ac`'s shape, scaled to meet the step record at
  40 kHz. H_dc is their difference.
- VSET's response to the swing follows the `.ac`'s pk-to-VSET transfer, scaled the same way. VDET's
  response to the swing stays the step record's, since no slow network lies on its path.

The scale carries the followers' gain under the carrier, which differs from their small-signal gain
without it by 1 to 3%. The bench prints both sides of the join in its log and fails when the record and
the `.ac` differ by more than 4% at 20, 40 or 80 kHz, or when the pk-to-VSET transfer changes by more
than 1% within an octave of the join. At tt the log read:

```
join pk to VSET: 0.9961 at +0.23 deg at 40 kHz, 0.25% change over an octave either side
join VDET per volt of XI's DC level: record over .ac 0.9866 at -1.15 deg (20 kHz), 0.9874 at -0.69 deg (40 kHz), 0.9906 at -0.68 deg (80 kHz)
join VSET per volt of XI's DC level: record over .ac 0.9933 at -1.26 deg (20 kHz), 0.9945 at -0.41 deg (40 kHz), 0.9994 at +0.10 deg (80 kHz)
```

Over the five corners the ratios stayed between 0.983 and 1.027.

We chose the `.ac` over longer records. The corners at 130 and 400 Hz need records of several
milliseconds, which at the carrier's 0.4 ns steps are about ten million steps a run, a few hundred times
the whole bench. The `.ac` takes under a second. Its only difference from the regulated detector is the
followers' gain, which the join carries over.

Two small effects are left out. dg's mean moves with the swing through the followers' gate capacitance
(4.5 mV at 0.7 Vpp in a hand run of the detector deck at tt with dg probed) and returns through the
400 Hz network. VDET and pk carry it alike, so it cancels in the pair above 130 Hz, and below it is under
1% of H_det. The regulator's pair loads VDET and VSET with about 1 pF each, which the detector decks leave
out beside 100 pF and 60 pF.

### Step records

Four details of the records changed along with the slow paths, and together they moved the margins
more than the slow paths did:

- The level before a step now comes only from one-cycle windows that end before it. The windows that
  straddled the step put nearly half of the first half-cycle's response into the baseline.
- VSET is still settling toward the replica's level through its 1.2 ms filter during the whole detector
  run, by 0.15 to 0.2 mV/us at tt, which is 5 to 7% of a step's response over the 4 us record. A line
  fitted over the 1.5 us before each detector step is carried on past it as the baseline. The bench fails
  when the record strays from that line by more than 1% of the response.
- In the forced runs XI's DC level drifts by 2 to 3 mV over the 60 us after the step time (a hand run
  at tt), as much as the current step moves it, so G_I and G_A are read against the run with no step.
- The drive's step starts on a peak of the drive. Started on a zero crossing, it left idstep/(w C) on
  the pin capacitance, a kick of 8 to 17 mV on XI's level that decayed over about 2 us and made most of
  G_A near the scaled crystal's crossover. No change of the crystal's slow envelope makes it.

## Results

`signoff sim signoff/aarxo.toml amp_loop --corner C` at each corner below, on commit 3f14bab, the
bench as it is now on the circuit before the regulator's tail went to 120 uA and the replica's gate to
dg's mean (schematic, with the core and mirror extracted), 5.7 to 6.5 CPU-minutes each. The margins are the
worse of the detector's two step directions, and the crossovers are at ESR 80 Ohm.

| Corner | A0, ESR 20 / 80 (Vpp) | I0, ESR 20 / 80 (uA) | Real envelope pole, ESR 20 / 80 (Hz) | Scaled margin, ESR 20 / 80 (deg) | Real margin, ESR 20 / 80 (deg) | Crossover, scaled / real (kHz) | Before |
|---|---|---|---|---|---|---|---|
| tt | 0.781 / 0.656 | 95 / 217 | 409 / 810 | 93.7 / 92.9 | 101.4 / 101.2 | 476 / 5.04 | 92.48 / 80.18 |
| ss_cold | 0.752 / 0.636 | 100 / 248 | 341 / 776 | 93.7 / 90.9 | 98.6 / 99.2 | 433 / 5.33 | 76.94 scaled |
| ss_hot | 0.845 / 0.694 | 145 / 313 | 615 / 1016 | 102.6 / 102.2 | 109.9 / 109.6 | 312 / 3.21 | |
| ff_cold | 0.721 / 0.611 | 72 / 165 | 327 / 607 | 92.2 / 89.2 | 99.8 / 98.0 | 585 / 6.34 | 69.43 real |
| ff_hot | 0.859 / 0.707 | 100 / 214 | 501 / 825 | 96.0 / 92.8 | 105.6 / 104.2 | 390 / 4.02 | |

The Before column holds the bench's figures before this change: `pm_scaled_deg` / `pm_real_deg` from
`signoff sim` at tt on commit f1e958b, and the worst figure of each row from the clean-clone CI run
of 0ed66c6, ss_cold for the scaled crystal and ff_cold for the real one. That run gave no other figure by
corner. Every margin is now at least 89 deg. The crossings outside the five corners (`make crossings`)
were not rerun.

To see where the change came from, we recomposed the records of the tt, ss_cold and ff_cold runs with
parts of the detector's new processing taken out again (by hand, from the runs' files, not with a
committed script). The forced runs stayed as they are now. The real-crystal margins were:

| Processing | tt | ss_cold | ff_cold |
|---|---|---|---|
| all of it | 101.2 | 98.6 | 98.0 |
| without the slow paths | 99.5 | 97.9 | 97.1 |
| also without the drift fit | 94.9 | 94.7 | 89.4 |
| also with the baseline over the step | 83.9 | 85.0 | 75.4 |

With the old baseline and no drift fit, H_dc came out near 0.2 V/V at low frequency instead of a few
hundredths, which made the positive-feedback path through XI's DC level ten times too strong. The slow
paths themselves add 0.7 to 1.7 deg to the real margin and nothing to the scaled one, whose crossover lies
three decades above them. The rest of the rise against the CI run comes from the forced runs' drift and
the drive's kick, which these records no longer hold.

The loop regulates with little gain. At tt and ESR 80 Ohm, below the envelope pole, its gain is 3.2 from
1 Hz up to VSET's corner and 6.4 above about 1 kHz, where the swing counts twice. The real crystal then
crosses over at 5 kHz, six times its envelope pole, at -79 deg. The swing path dominates there, with the
XI-level path at 3 to 5% of it at every corner. For the real crystal the XI-level path dominates above
about 80 kHz, where it lifts the loop gain from 0.05 back to 0.16 at 1 MHz (0.19 at ff_cold) without a
second crossing. For the scaled crystal it is 4 to 17% of the swing path at the crossover, and leaving it
out would lower the scaled margin, to 84.0 deg at tt and 78.8 deg at ff_cold.

The static amplitudes span 0.61 to 0.86 Vpp, so the set point sits about 0.035 Vpp high for the 0.5 to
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
agreed with the bench of that time, which gave 90 deg for the scaled crystal and 92 deg for the real one
at tt; a second-order loop shows no overshoot above about 76 deg. The present bench gives 92.9 and
101.2 deg at tt. The step run was not repeated for it.

