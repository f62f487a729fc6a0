Design review findings
======================

The plan was reviewed three times, and the landed circuit once more. The first
review gave R1 to R14, the second S1 to S4, the review of the first cut R15 to
R20, and the review of the corners and the drawn core R21 to R27. Each finding keeps its
identifier, and the test or run that covers it is a row or bench of
``signoff/aarxo.toml`` unless it says otherwise. Statuses are those of the
whole sign-off run that the README's results table names, with the core and
the mirror extracted from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 18 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - critical
     - A binary bank of equal MIM units cannot give both the span at the
       cap-low corners and a 0.12 pF step at the cap-high corners.
     - Bank sized for the span at every corner. The fixed pin load is a named
       block (S4). The step row stays open with its attempts.
     - ``bank`` rows at every corner and under mismatch
     - open, listed
   * - R2
     - critical
     - Reference gain, flicker noise and the VSET and VDET lines were left
       out of the noise budget.
     - NB filtered near 2.5 kHz with a large resistor, long and large sinks,
       a pair of 400 um2 devices, VSET filtered near 2.5 kHz, detector noise
       budgeted apart.
     - ``mirror_noise`` at every corner, with its five largest contributors
     - fixed: at most 37.7 pA/rtHz
   * - R3
     - critical
     - The NB filter settles too slowly for the start-up limit.
     - A switch shorts the filter resistor until the amplitude loop first
       regulates (S3).
     - ``startup`` at every corner
     - fixed
   * - R4
     - critical
     - A 100 uA floor held the core above the current that ESR 20 Ohm needs.
     - Floor of 5 uA at IIN, 25 uA at the core.
     - ``amplitude`` at ESR 20 Ohm; ``mirror_stability`` at the floor
     - fixed
   * - R5
     - critical
     - A DC-coupled detector put VDET and VSET below the pair's input range.
     - Detector coupled through 1 pF and biased from VBD; VBD is the IREF pin
       less a follower, so the pair's inputs sit above its VGS at every corner.
     - ``negative_resistance`` and ``startup``; osc prints VDET and VSET at
       power-up and in regulation
     - fixed
   * - R6
     - critical
     - A DC-coupled detector's current flows through the bias resistor and
       lifts XO.
     - AC coupling, as R5.
     - ``mirror_headroom`` and ``mirror_headroom_mismatch``
     - fixed
   * - R7
     - major
     - A 1 MOhm bias resistor delays start-up at ss_cold.
     - 200 kOhm, and 50 kOhm since R17.
     - ``startup`` at ss_cold
     - fixed
   * - R8
     - major
     - A step at IIN hides the loops' true margins.
     - ``mirror_loops`` breaks each loop at its labelled gate net with Tian's
       probe, at 200 uA and at 5 uA.
     - ``mirror_stability`` at every corner; the planted fault
       ``tests/faults/booster_compensation.patch`` leaves out the booster
       loop's 2 pF and fails it
     - fixed
   * - R9
     - critical
     - Summed single-bit runs miss the 64-code reactance by 3 to 14 ppm.
     - The model takes per-pin capacitances and gm from one operating point.
     - ``model_agreement``
     - not built
   * - R10
     - major
     - A search started before the oscillator runs ends 24 ppm off, or hangs.
     - Toggle hand-shake and a time-out in the trim logic.
     - logic bench cases
     - not built
   * - R11
     - minor
     - Unequal pin loads can't be built from one bank at one code.
     - C1 = C2: the same bank and fixed load on both pins; headroom taken at
       the class-C XO level.
     - ``mirror_headroom`` rows
     - fixed
   * - R12
     - major
     - A full run takes about an hour on two cores.
     - Stated in the README; the trim bench will use a 1 MHz reference.
     - CI prints the whole run's time
     - fixed
   * - R13
     - minor
     - The supply-current items add up to 790 uA, not 750.
     - Restated.
     - ``supply_current``
     - fixed
   * - R14
     - minor
     - A 24-bit count overflows beyond 0.7 s.
     - 26-bit window, target and count.
     - logic bench case with the longest window
     - not built
   * - S1
     - major
     - With a bit off at 1.98 V, a plate held towards VDD peaks near 2.3 V on
       an nfet_01v8 drain.
     - Off plates are held at MID, near VDD/2, from a poly divider.
     - ``off_plate`` row: the osc bench's highest off-plate voltage at every
       corner, at most 1.98 V
     - fixed
   * - S2
     - major
     - The noise and supply benches used the typical VDET at every corner, so
       a corner could be measured near its floor or its start-up current.
     - Each bench held VDET at its own corner's regulated level from the osc
       run at ESR 80 Ohm. That table went stale (R20) and is retired.
     - ``mirror_noise``, ``mirror_supply``, ``bank``
     - superseded by R20
   * - S3
     - major
     - Nothing opened the NB filter bypass, and no row showed that it opens.
     - A latched REG from the regulator, set once the VSET side carries 50 uA,
       opens both the NB and the VSET bypass. Capacitors hold its power-up
       state, and a hold-off keeps it from setting in the first 3 to 6 us.
       The osc bench fails if REG is low at the end.
     - every osc row
     - fixed
   * - S4
     - major
     - The fixed pin load was in no block, and its spread was left out of the
       bank sizing.
     - The fixed load is the ``pin_load`` block. The kit's only capacitor that
       does not follow the MIM corner, the varactor, makes every operating point
       fail with a cosh overflow, so ``pin_load`` is MIM and the bank was sized
       again with both parts moving together.
     - ``bank`` rows
     - step open, listed
   * - R15
     - critical
     - ``mirror_noise`` drove VDET from an ideal source, so the detector's
       123 nV/rtHz on VDET never reached the figure (about 390 pA/rtHz at the
       core against 50).
     - The bench keeps the detector and ``bias_ref`` and opens the loop only
       by a DC source at VDET. The detector couples XI through 30 pF into a
       13 MOhm bias, with an 80 uA follower and no ripple resistor. The
       ``amp_loop`` bench measures both loop margins, including the path of
       XI's DC level that the envelope model missed.
     - ``mirror_noise`` at every corner over 40 to 340 uA, with its five
       largest contributors; ``loop_margin_scaled`` and ``loop_margin_real``;
       a set-point step in ``doc/amp_loop.md``
     - fixed: ``mirror_noise`` met at every corner, worst near 49.6 pA/rtHz at
       ff_hot; both loop margins met
   * - R16
     - critical
     - REG followed VDD by leakage on supply ramps of 55 us or more at ff_hot,
       so both bypasses opened with no swing.
     - A power-on reset (a supply-level detector, a supply-ramp detector
       and a hold-off from IREF) holds the latch, whose rest state is REG
       low, until the supply has stopped rising and the bias is up, and the
       latch sets only when the VSET side carries half of the tail, which it
       never does with no swing.
     - ``power_up_reg``: REG after 10 us, 100 us and 1 ms ramps with IREF
       ramped along, no crystal, every corner; one osc run with a 100 us ramp
       at ff_hot outside CI
     - fixed: ``power_up_reg`` met at the five corners. The osc run with a
       100 us ramp at ff_hot, run to 250 us outside CI, set REG at 110 us
       with VDD at 1.98 V and ended with NB 0.14 mV from the diode and XI at
       0.661 Vpp (``doc/design_notes.md``). The 1 ms ramp was run by
       ``power_up`` with no crystal, not by osc
   * - R17
     - critical
     - The NB bypass was 470 kOhm at ss_cold, and REG froze VSET before NB
       had settled, so the amplitude drifted 19% after the osc window.
     - Transmission-gate bypasses in ``bias_ref`` and the detector, a kick
       that charges NB at power-up, IREF ramped with VDD in every bench that
       ramps VDD. The detector's gate-bias bypass returns into a follower
       copy of VBD, the core's bias resistor is 50 kOhm so that XI's DC
       level settles first, and both detector bypasses open 8 us after REG.
     - ``settled_nb``, ``settled_vset`` and ``detector_released`` on osc at
       every corner
     - fixed: ``detector_released``, ``settled_nb`` and ``settled_vset``
       met at every corner and both ESRs in the clean-clone CI run of
       c1236fb, ``settled_vset`` at 0.16 to 1.13 mV (attempt 7: the
       replica's gate on dg's mean and a 47 kOhm bypass,
       ``doc/design_notes.md``)
   * - R18
     - major
     - The IREF pin sat near 1.4 V (1.5 V at ss_cold) on a 1.62 V supply, so
       a PMOS reference source would leave saturation.
     - The diode sits on the pin, and VBD's level shift comes from a
       mirrored branch with its own filter.
     - ``iref_headroom`` on osc at 1.62 V at every corner
     - fixed: the pin sits about 0.79 V below VDD at 1.62 V
   * - R19
     - major
     - ``make`` stopped on a machine without pytest, which the main job never
       uses.
     - ``make`` checks and installs only what it runs; ``make test`` installs
       pytest too.
     - both README commands on a fresh clone with an empty HOME
     - fixed: ``make test`` by ``.ci/run`` on a fresh clone of 0ed66c6 with
       an empty HOME. ``make`` alone on a fresh clone of e71497f with an
       empty HOME built the layouts and ran osc and rneg at tt (5 minutes
       with six jobs), and exited 1 because ``settled_vset`` misses at tt
       (listed)
   * - R20
     - minor
     - ``regulated_point.inc`` was typed by hand, went stale, and told
       corners apart by temperature and supply.
     - Retired. ``mirror_noise``, ``mirror_supply`` and ``bank`` each cover
       40 to 360 uA of core current, which holds every corner's regulated
       point at both ESRs, and report the worst.
     - ``mirror_noise``, ``mirror_supply``, ``bank``
     - fixed
   * - R21
     - critical
     - On a 10 ms supply ramp at ff_hot with no crystal, the supply detector
       releases the hold at 0.81 V before the ramp detector asserts, and a
       set comparator 26 mV strong (2.5 sigma) sets REG with no swing.
     - Arm the latch only once the supply has stopped rising, for any ramp
       from 10 us to 10 ms; a floor for the ramp sense; a set comparator whose
       3-sigma mismatch moves its trip by under a tenth of its margin.
     - ``power_up`` with a 10 ms ramp and mismatch samples on the set
       comparator (``power_up_reg_mismatch``, five samples at ff_hot); the
       review's case run once outside CI (``doc/design_notes.md``)
     - fixed: the latch is armed 3.3 to 5.3 us after a 10 us ramp and 0.46
       to 0.90 ms after a 10 ms ramp at the five corners, and the set
       comparator trips at 20 to 26% of the tail with three sigma of its own
       mismatch at most 8.4% of its margin. With the sensing device 26 mV
       strong at ff_hot on a 10 ms ramp REG stays at 0.33 mV
       (``doc/design_notes.md``, outside CI)
   * - R22
     - critical
     - ``power_up`` judges REG 10 us after each ramp, while the latch is
       still held for slow ramps, so the row cannot fail there.
     - Judge REG only once the latch has been armed for 20 us after each
       ramp, and print when it was armed.
     - ``power_up_reg``
     - fixed: ``power_up`` judges REG from the arming to the end of each
       run, at least 20 us, prints the arm time, and fails when the latch is
       never armed. On the old circuit with its sensing device 50 mV strong
       it failed, where the old bench passed (``doc/design_notes.md``)
   * - R23
     - critical
     - ``mirror_noise`` at the fs crossing reads 68.2 pA/rtHz at 340 uA, and
       the crossings run neither ``mirror_noise`` nor ``osc``.
     - Run both in the crossings at each crossing's own regulated point;
       quiet the booster where it leads.
     - ``make crossings``, ``doc/crossings.md``
     - open, listed: the crossings run both benches, and each crossing's
       noise is read at its own regulated point (at dc28bab). fs_hot reads
       55.2 pA/rtHz at its regulated 281 uA (ESR 80 Ohm); the booster is
       not yet quieted
   * - R24
     - major
     - ``supply_current`` is judged at code 32 only. The trim selects code 46
       at tt for a crystal 25 ppm fast, where the osc bench drew 938 uA
       against 900.
     - A project row at code 46. The regulator's tail goes from 180 to
       120 uA, since its VSET side returned most of it to VDD in regulation,
       and the positive-peak follower from 120 to 60 uA. The datasheet gives
       the supply current block by block (``make supply-split``).
     - ``supply_current`` and ``supply_current_top_code`` on osc at tt
     - fixed: ``supply_current`` 740.4 uA at code 32 and
       ``supply_current_top_code`` 793.4 uA at code 46 in the clean-clone CI
       run of c1236fb
   * - R25
     - major
     - REG never clears, so after a crystal stop the detector restarts with
       its bypasses open, and the unequal paths of XI's DC level into the
       pair dip the amplitude for about a millisecond.
     - The replica's gate takes dg's mean, so that XI's DC level reaches VDET,
       pk and the replica alike. RUN, REG while the set comparator sees the
       swing, closes the detector's bypasses again while the swing is lost,
       so that VSET does not keep half of the lost swing in its filter.
     - ``make restart`` at tt and ss_cold (``doc/restart.md``, outside CI);
       ``settled_vset``
     - fixed: ``make restart`` at 00502e5 came back within 2% 16.7 us after
       a 0.6 ms stop at tt and ss_cold, lowest cycle after that 1.97% and
       1.99% low, 0.14% and 0.22% low 1 ms later (``doc/restart.md``); not
       rerun since the set comparator was resized, listed.
       ``settled_vset`` read 0.16 to 1.13 mV over the five corners and both
       ESRs in the clean-clone CI run of c1236fb (attempt 7)
   * - R26
     - critical
     - ``model_agreement`` compares the model with a reference that shares
       its frequency solver and its small-signal linearisation, away from
       the oscillator's steady state.
     - A transistor reference found in ngspice from the whole macro with the
       real crystal at the steady-state condition, and the model's equations
       carrying the same condition; one large-signal check per corner.
     - ``model_agreement``; a large-signal check in ``doc/model.md``
     - open, listed
   * - R27
     - major
     - The whole ``.ci/run`` takes 33 to 64 minutes against the 30-minute
       aim, and some operating points converge only through ngspice's
       transient fallback.
     - Cut the CPU time of the longest benches without dropping a row, a
       corner or a sample; give the operating points what they need to
       converge; refresh this table from a whole green run.
     - the whole run's time printed by ``.ci/run``
     - open, listed
   * - R28
     - minor
     - After a 5 us supply interruption the charged release delay kept the
       bypasses open, and XI regulated at 0.969 Vpp (tt).
     - The delay empties while RUN is low.
     - ``amplitude_after_interruption``
     - fixed at tt; ss_cold stays in reset, listed
