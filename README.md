# Aarxo

Aarxo is a trimmed 24 MHz Pierce crystal oscillator macro for SKY130, the clock
of an industrial and automotive sensor-interface chip. It runs from 1.62 to
1.98 V over -40 to 125 C on the kit's 1.8 V devices. An NMOS core takes its
current from a PMOS flipped-voltage-follower (FVF) mirror with super-transistor
loops and a super-cascode output, so that bias noise and supply ripple stay out
of the core current. An AC-coupled detector and a cascoded differential pair
close an amplitude loop by steering the mirror's input, a 6-bit MIM bank on
each pin sets the load, and a self-biased squarer drives the clock buffer.

The core and the mirror are drawn in Magic; every other block is a transistor
schematic, simulated in ngspice with junction areas and estimated wire loads.
The real-number model of frequency, amplitude and start-up is
`model/xo_model.sv` (`doc/model.md`), and the production trim logic is
`rtl/xo_trim.sv` (`doc/trim_logic.md`), taken through the kit's stock
OpenROAD flow on sky130hd by `benches/trim_flow.py`. The datasheet is
`doc/datasheet.md`. `signoff/pending` lists every open item.

## Block diagram

```
  IREF --> [bias_ref] --NB (filtered, bypassed until REG)--> every sink
                |      \--VBD (mirrored level shift, filtered)--> detector, replica
                |
   XI --30 pF--> [amp_detector] --VDET, VSET--> [amp_regulator] --IIN--> [fvf_mirror] --IOUT--> XO
    |                                            | power-on reset,            1:5
    |                                            | REG and BYPASS latch
    +--0.2 pF--> [squarer] --> clkbuf_4 --> CLK  +--> bias_ref, amp_detector

   XI --[xo_core: NMOS gate | 50 kOhm | drain]-- XO
   XI --[load_bank B0..B5][pin_load]            XO --[load_bank B0..B5][pin_load]
```

| Block | File | Job |
|---|---|---|
| `bias_ref` | `cells/bias_ref.spice` | IREF diode on the pin, NB line with a 2.5 kHz filter and a transmission-gate start-up bypass, VBD from a mirrored branch |
| `fvf_mirror` | `cells/fvf_mirror.spice`, `layout/fvf_mirror.tcl` | PMOS FVF mirror 1:5, super-transistor input loop, super-cascode output whose booster holds the output device's VSD at the input's; drawn common-centroid |
| `xo_core` | `cells/xo_core.spice`, `layout/xo_core.tcl` | NMOS common-source core, W=240 L=0.25, and its 50 kOhm bias resistor; drawn |
| `amp_detector` | `cells/amp_detector.spice` | 30 pF coupling, negative-peak follower into VDET, positive peak AC-coupled into VSET, and the replica that sets VSET's DC level |
| `amp_regulator` | `cells/amp_regulator.spice` | cascoded NMOS pair steering a 120 uA tail into IIN, 5 uA floor, power-on reset, the REG latch and RUN, which holds the detector in its start-up state while the swing is lost |
| `load_bank` | `cells/load_bank.spice` | binary MIM bank, separate unit instances, off plates held at VDD/2 |
| `pin_load` | `cells/pin_load.spice` | fixed MIM load of a pin |
| `squarer` | `cells/squarer.spice` | 0.2 pF coupling, self-biased inverter, Schmitt trigger, clkbuf_4 |
| `aarxo` | `cells/aarxo.spice` | top level and wire estimates |

| Port | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| XI, XO | analog | crystal pins |
| IREF | in | 10 uA reference current into a diode; the pin sits near 0.83 V, at least 0.4 V below VDD |
| B0..B5 | in | load code, B5 the most significant bit |
| CLK | out | clock, drives four sky130_fd_sc_hd__inv_2 and 20 fF |

## Views

`make layout` builds both drawn blocks into `build/gds/` from their Magic
scripts. Their own configurations, `signoff/xo_core.toml` and
`signoff/fvf_mirror.toml`, check DRC (KLayout and Magic), LVS and one row on
each block's extracted netlist at the five corners. In `signoff/aarxo.toml`
both blocks carry their layout, so every bench of the macro simulates the
extracted core and mirror (capacitance only) and the other blocks' schematics.
For the mirror the macro takes Magic's netlist with each device's parallel
fingers joined again (`layout/merge_fingers.py`, built by `make layout`),
because 218 one-finger devices made the osc bench six times slower. The sign-off
checks that this netlist matches the schematic. The drawn blocks are shown in
`doc/xo_core.png` and `doc/fvf_mirror.png` (`layout/render.py`).

## Results

Every figure below is signoff's own account of a row in the run named under
the table: the worst over the five corners (tt; ss at 1.62 V and ff at 1.98 V,
each at -40 and 125 C) unless the text names a condition, with its view. The
osc bench uses the scaled crystal at ESR 80 Ohm, and at ESR 20 Ohm where the
row says so. The View column is signoff's own: it reads `schematic` for any
run in which some block is a schematic, and every run of `signoff/aarxo.toml`
takes the core and the mirror from their extracted netlists (capacitance
only) with the other blocks on their schematics. The two block
configurations judge the extracted core and mirror alone.

<!-- results: written by doc/results.py from build/signoff -->
| Configuration | Row | Figure (signoff's own words) | View | Status |
|---|---|---|---|---|
| aarxo | function_typical | 23.93981 MHz (at least 23.76, at most 24.24) at tt | schematic | pass |
| aarxo | function | 23.90414 MHz (at least 23.76, at most 24.24) at ss_cold; 5 values from 23.904 to 23.984 | schematic | pass |
| aarxo | startup | 352.85 cycles (at most 500) at ss_hot; 5 values from 205.15 to 352.85 | schematic | pass |
| aarxo | negative_resistance | 506.073 ohm (at least 400) at ff_hot; 5 values from 506.07 to 703.32 | schematic | pass |
| aarxo | amplitude | 0.5744 V (at least 0.5, at most 0.9) at ff_cold esr=80; 10 values from 0.5744 to 0.8082 | schematic | pass |
| aarxo | amplitude_mismatch | 0.6022 V (at least 0.5, at most 0.9) at tt esr=80 vdd=1.62 sample 6; 16 values from 0.6022 to 0.7533 | schematic | pass |
| aarxo | mirror_headroom | 318.17 mV (at least 0) at ss_cold esr=80 vdd=1.62; 10 values from 318.17 to 464.46 | schematic | pass |
| aarxo | mirror_headroom_mismatch | 384.618 mV (at least 0) at tt esr=20 vdd=1.62 sample 8; 16 values from 384.62 to 412.13 | schematic | pass |
| aarxo | mirror_noise | 46.981 pA/rtHz (at most 50) at ff_hot; 5 values from 41.053 to 46.981 | schematic | pass |
| aarxo | mirror_supply | 0.3585 % (at most 0.5) at ss_cold; 5 values from 0.0358 to 0.3585 | schematic | pass |
| aarxo | mirror_stability | 47.67 deg (at least 45) at ss_cold; 5 values from 47.67 to 57.75 | schematic | pass |
| aarxo | loop_margin_scaled | 84.11 deg (at least 45) at ff_cold; 5 values from 84.11 to 101 | schematic | pass |
| aarxo | loop_margin_real | 96.86 deg (at least 45) at ff_cold; 5 values from 96.86 to 107.8 | schematic | pass |
| aarxo | bank_monotonic | 0.1265 pF (at least 0) at ff_cold; 5 values from 0.1265 to 0.1655 | schematic | pass |
| aarxo | bank_monotonic_mismatch | 0.13581 pF (at least 0) at tt sample 3; 8 values from 0.13581 to 0.146 | schematic | pass |
| aarxo | bank_span_low | 6.82927 pF (at most 7) at ss_hot; 5 values from 5.3909 to 6.8293 | schematic | pass |
| aarxo | bank_span_high | 12.91 pF (at least 13) at ff_cold; 5 values from 12.91 to 16.968, 1 outside | schematic | fail |
| aarxo | bank_step | 0.20116 pF (at most 0.12) at ss_cold; 5 values from 0.15671 to 0.20116, 5 outside | schematic | fail |
| aarxo | model_agreement | 0.257 ppm (at most 2) at ss_cold; 5 values from 0.05504 to 0.257 | schematic | pass |
| aarxo | trim_error | 1.5333 ppm (at most 2) at tt; 5 values from 0.7515 to 1.5333 | schematic | pass |
| aarxo | supply_current | 740.401 uA (at most 900) at tt | schematic | pass |
| aarxo | logic_bench | 0 failures (at most 0) at tt | configured | pass |
| aarxo | logic_reset | 0 outputs (at most 0) at tt | configured | pass |
| aarxo | logic_setup_slack | 2.5759 ns (at least 0) at tt | configured | pass |
| aarxo | logic_hold_slack | 0.088 ns (at least 0) at tt | configured | pass |
| aarxo | logic_route | 0 violations (at most 0) at tt | configured | pass |
| aarxo | off_plate | 1.29721 V (at most 1.98) at ss_cold; 5 values from 1.0481 to 1.2972 | schematic | pass |
| aarxo | power_up_reg | 0.000327242 V (at most 0.16) at ff_hot; 5 values from 5.3962e-09 to 0.00032724 | schematic | pass |
| aarxo | power_up_reg_mismatch | 0.000417926 V (at most 0.16) at ff_hot sample 5; 5 values from 0.00028575 to 0.00041793 | schematic | pass |
| aarxo | settled_vset | 1.186 mV (at most 3) at ss_cold esr=80; 10 values from 0.101 to 1.186 | schematic | pass |
| aarxo | settled_nb | 0.4502 mV (at most 3) at ff_hot esr=20; 10 values from 0.0461 to 0.4502 | schematic | pass |
| aarxo | detector_released | 0.000414547 V (at most 0.2) at ff_hot esr=80; 10 values from -0.00011456 to 0.00041455 | schematic | pass |
| aarxo | iref_headroom | 0.765046 V (at least 0.4) at ss_cold esr=20 vdd=1.62; 10 values from 0.76505 to 0.8205 | schematic | pass |
| aarxo | amplitude_after_interruption | 0.7615 V (at least 0.5, at most 0.9) at tt code=29 dip=1 esr=20 | schematic | pass |
| aarxo | supply_current_top_code | 793.317 uA (at most 900) at tt code=46 | schematic | pass |
| xo_core | core_gm | 13.7666 mS (at least 7) at ss_hot; 5 values from 13.767 to 19.76 | extracted | pass |
| fvf_mirror | mirror_output | 983.413 uA (at least 960, at most 1040) at ff_hot; 5 values from 983.41 to 997.98 | extracted | pass |

Verdicts of that run: `aarxo`: OPEN, `xo_core`: PASS, `fvf_mirror`: PASS.
<!-- end of results -->

The table was written by `doc/results.py` from the clean-clone `.ci/run` of
commit 23ebafc with an empty HOME, 4117 s on 8 cores. Its `aarxo` verdict was
OPEN: `bank_step` (out of reach, R1) and `bank_span_high` at ff_cold miss, and
both are listed in `signoff/pending`. Only documents and that list changed after
that run.

The design's failures, each with its cause and fix, are in
`doc/design_notes.md`, the review findings and what covers each in
`doc/design_review.rst`, the amplitude-loop method in `doc/amp_loop.md`, and
the runs at the crossings outside the five corners in `doc/crossings.md`.
The datasheet is `doc/datasheet.md`, with its curves redrawn by `make plots`,
and the production trim steps are in `doc/trim_procedure.md`.

## Use

Two commands do everything on a machine with the kit under `PDK_ROOT`, Magic,
Python 3 and `signoff`:

    make          # the whole circuit on transistors at the typical corner
    make test     # the measurement scripts' tests, then every configuration's sign-off

`make` builds the drawn blocks and prints the osc and rneg figures at tt with
both crystal ESRs, at code 46 and after a supply interruption. It exits 1 when
a row misses at tt. On a fresh clone of 23ebafc with an empty HOME every row
was met at tt, in 8 minutes with eight jobs. `make test` runs `python3 -m pytest tests` and then
`signoff run` on each configuration in `signoff/`. Each command installs what
it uses and is missing: ngspice from Debian, NumPy (and pytest for `make
test`) from PyPI, and Verilator and Icarus from Debian for the logic's
benches. The flow's bench needs the OpenROAD flow scripts under `FLOW_HOME`.
`.ci/run` installs make, prints `signoff/pending`, runs
`make test`, and fails when a sign-off ends in `SIGNOFF FAIL` or `SIGNOFF
ERROR`. `make crossings` runs each block's bench at eight corners outside the
five and writes `doc/crossings.md`; CI does not run it. `make restart` stops and
restarts the crystal in regulation at tt and ss_cold and writes `doc/restart.md`.
It takes up to two hours on two cores, and CI does not run it.
`make supply-split` prints the regulated supply current at tt block by block at
codes 32 and 46 for the datasheet's table; CI does not run it either.

The project needs the `signoff` tool, which judges each row against the
specification's limits in `signoff/aarxo.limits.toml`. Only its last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list, which is not a sign-off.

The planted faults are patches under `tests/faults/` that the sign-off applies
to a copy: the core given a tenth of its fingers (fails
`negative_resistance`), the booster loop's compensation left out (fails
`mirror_stability`), the XO bank's code bus reversed at the top level (fails
`model_agreement`), the trim's nearest-neighbour step comparing the wrong way
(fails `logic_bench`), and a missing via on the core's gate (fails LVS in
`signoff/xo_core.toml`).
