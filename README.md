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
| `amp_regulator` | `cells/amp_regulator.spice` | cascoded NMOS pair steering a 180 uA tail into IIN, 5 uA floor, power-on reset and the REG latch |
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
<!-- end of results -->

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
both crystal ESRs. `make test` runs `python3 -m pytest tests` and then
`signoff run` on each configuration in `signoff/`. Each command installs what
it uses and is missing: ngspice from Debian, NumPy (and pytest for `make
test`) from PyPI, and Verilator and Icarus from Debian for the logic's
benches. The flow's bench needs the OpenROAD flow scripts under `FLOW_HOME`.
`.ci/run` installs make, prints `signoff/pending`, runs
`make test`, and fails when a sign-off ends in `SIGNOFF FAIL` or `SIGNOFF
ERROR`. `make crossings` runs each block's bench at eight corners outside the
five and writes `doc/crossings.md`; CI does not run it.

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
