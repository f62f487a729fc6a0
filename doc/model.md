# Real-number model

`model/xo_model.sv` stands in for the macro in logic benches. It gives the clock frequency against the load
code, the XI amplitude and the start-up delay. The frequency comes from the same small-signal network that
the transistors form at the regulated point, solved against the real crystal's motional arm, so the trim
search that runs on the model sees the macro's own frequency against code. The `model` bench compares the
model with the transistors at all 64 codes.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| enable | in | supply and bias up; low stops the clock and resets the amplitude |
| code[5:0] | in | load code B5..B0 |
| clk | out | the macro's CLK |

A testbench may read `freq_hz` (the pulled frequency of the present code, Hz) and `amplitude_v` (the XI
swing, volts peak to peak) hierarchically. The parameter file is named by `+params=FILE` and the crystal's
offset by `+offset_ppm=X` (default 0). The model compiles in Icarus (`iverilog -g2012`) and in Verilator 5
(`--binary --timing`) under `timescale 1ns/1fs`.

## Equations

The crystal pins see a Pierce network. Each pin has an admittance to ground, Y1 at XI and Y2 at XO. A
bridge Yb joins XI to XO (the 50 kOhm bias resistor and the gate-drain capacitance), and the core pulls
a current Gm V(XI) out of XO. For a code with bits b_k,

    Y1 = g1_fixed + sum b_k g1_bitk + j w (c1_fixed + sum b_k c1_bitk)
    Y2 = g2_fixed + go + sum b_k g2_bitk + j w (c2_fixed + sum b_k c2_bitk)
    Yb = g12 + j w c12
    Gm = gm exp(-j w tau_gm)

and the admittance between the pins, with the crystal's C0, is

    Y = Y1 Y2 / (Y1 + Y2 + Gm) + Yb + j w C0

The motional arm (Lm, Cm, Rm) oscillates where its reactance cancels that of the network:

    w Lm - 1/(w Cm) + Im(1/Y) = 0,    Lm = 1 / ((2 pi fs)^2 Cm),    fs = fs_hz (1 + offset_ppm 1e-6)

The model solves this by bisection between fs and fs (1 + 2 Cm/C0), where the sum changes sign exactly
once, to 0.1 uHz, for all 64 codes at time zero. Note that Gm makes Y nonlinear in the pin capacitances: a
sum of single-bit runs, each with its own shift of frequency, misses the whole-code frequency by 3 to
14 ppm, so the model always solves the whole network for the code in use.

After enable rises, the amplitude grows as A(t) = start_vpp exp(t (rneg - Rm) / (2 lm_start)) and stops
at amplitude_vpp. The clock starts once A reaches clk_min_vpp, which at ESR 80 Ohm and the real crystal
is about half a millisecond after enable. Without gain (rneg at or below Rm) the clock never starts.

Each edge falls at anchor + n T/2, where the anchor is the last edge before the latest change of code and
n counts edges since. The delay to each edge is rounded to a femtosecond, but the rounding never adds up.
A new code takes effect from the next edge. An unknown code (X or Z in Icarus) holds the clock until the
code is known again.

The model stops with `$fatal` when the file is missing, a key is missing, unknown or given twice, or a line
is not a name and a number.

## Parameters

The file holds one `name value` pair a line in SI units. `#` starts a comment.

| Key | Meaning | tt, ESR 80 Ohm |
|---|---|---|
| fs_hz | crystal series frequency, 24 MHz at 10 pF load: 24 MHz / sqrt(1 + Cm/(C0 + 10 pF)) | 23996001.0 |
| cm_f, c0_f | motional and shunt capacitance | 4 fF, 2 pF |
| rm_ohm | motional resistance, the corner's ESR | 80 |
| c1_fixed_f, c2_fixed_f | capacitance of XI and of XO to ground at code 0: core, banks, pin loads, detector, mirror, squarer, wire | 13.92 pF, 11.18 pF |
| g1_fixed_s, g2_fixed_s | conductance of XI and of XO to ground at code 0, the core's output conductance left out | -33.7 uS, 25.1 uS |
| c1_bit0_f .. c1_bit5_f | capacitance that bit k adds at XI | 0.2855 pF .. 9.371 pF |
| c2_bit0_f .. c2_bit5_f | the same at XO | 0.2855 pF .. 9.371 pF |
| g1_bit0_s .. g1_bit5_s, g2_bit0_s .. g2_bit5_s | conductance that bit k adds at XI and at XO | -1.06 uS .. 10.8 uS |
| gm_s | magnitude of Gm | 3.68 mS |
| gm_delay_s | phase of Gm as a delay, negative for a lead | -0.44 ns |
| go_s | the core's output conductance | 64.5 uS |
| c12_f, g12_s | the bridge from XI to XO | 62.5 fF, 4.64 uS |
| amplitude_vpp | regulated XI swing | 0.679 |
| rneg_ohm | small-signal negative resistance at the start-up current, with C0, at the code nearest 10 pF | 722 |
| lm_start_h | motional inductance of the start-up | 10.998 mH |
| start_vpp | swing at enable, the crystal's noise | 1e-6 |
| clk_min_vpp | least swing the squarer turns into a clock | 0.08 |

XI has a negative conductance at code 0. The detector's input is a source follower with a capacitive load,
and such a follower shows a negative input conductance at high frequency. Gm leads by 0.44 ns because it
also holds the small paths from XI to XO through the detector, the regulator and the mirror, besides the
core (3.93 mS with a small lag when the core is measured alone).

## Parameter runs

`benches/model_params.py` writes the file for one corner. It runs its blocks through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` in `$SIGNOFF_DIR` and takes the ESR from `$SIGNOFF_ESR` (or `--esr`). The `model` and
`trim` benches both call it.

1. **Regulated point.** The fixed network (`benches/model_fixed.sp`) is the macro without its two banks,
   with the amplitude loop opened at VDET by a DC source and a sense source at the mirror output. Its
   operating points at VDET from 0.40 to 1.50 V in 50 mV steps give the core current against VDET. The
   latch is held in its regulated state by sources on its output inverters, REG at VDD and BYPASS at VSS,
   as in the detector run, because at ff_hot the operating point finds it in its start-up state (R16).
   Every map point starts from the node voltages of one operating point found from scratch, which cut the
   map from 28 s to 8 s at tt. The detector run (`amp_loop_det.sp`)
   gives VDET at XI swings of 0.4, 0.6, 0.8 and 1.0 Vpp, and four forced runs (`amp_loop_rn.sp`, 100 and
   400 uA, 0.5 and 0.85 Vpp) give the core's large-signal negative resistance R_n(I, A), linear in A and
   in ln I. The regulated point is the swing where R_n at the map's current for the detector's level
   equals the ESR. The method is the `amp_loop` bench's, with fewer points (see `doc/amp_loop.md`).
2. **Fixed network.** The fixed network at the regulated VDET, with a 1 A test current into XI and then
   into XO, gives its 2x2 admittance at 24 MHz. Y1 = y11 + y12, Y2 = y22 + y12, Yb = -y12 and
   Gm = y21 - y12. A copy of the core alone, fed with the regulated current, gives go.
3. **Banks.** The bank block on one pin (`benches/model_bank.sp`), held at that pin's DC level, gives its
   admittance at 24 MHz at code 0 and with each bit alone, once at XI's level and once at XO's. Code 0 goes
   into the fixed values, and the difference from code 0 is each bit's value.
4. **Start-up.** The fixed network with VDET at the detector's level with no swing (its full tail, about
   0.95 mA at tt) gives the start-up network, and rneg_ohm is -Re(1/Y) of it at the code whose effective
   load -1/(w Im(1/(Y - j w C0))) is nearest 10 pF.

## Model bench

`benches/model.py` runs the parameter runs and then the whole macro (`cells/aarxo.spice`) in
`benches/model.sp`: the code bits come from sky130_fd_sc_hd__buf_2 cells, CLK drives the bench's clock
load, VDET is held at the regulated level by a DC source and the latch is held as in the fixed network. At each code one `.ac` from 23.9965 to
24.0065 MHz (11 points) gives the impedance between XI and XO, so one operating point a code. Adding C0,
the bench solves the motional arm against it with the same equation as the model, interpolating the
admittance on that grid. The model then runs in Icarus (`benches/model_tb.sv`) over all 64 codes, and the
bench compares `freq_hz` with the transistors' frequency and checks that the clock's own edges, over 2000
cycles, give `freq_hz` within 0.01 ppm. It prints the table of both frequencies and
`freq_error_ppm`, the worst code's error by magnitude.

The transistor frequency and the model share only the regulated VDET and the crystal. The model's
parameters come from the fixed network and the bank block, and the bench's frequency from the whole
macro, so a difference in the top level's wiring, in the banks' gate drive or in a bank's sharing of its
plate bias shows up as an error. The planted fault `tests/faults/xo_bank_bit_order.patch` reverses the XO
bank's code bus at the top level, which such a comparison must catch.

## Results

`signoff sim signoff/aarxo.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` (drawn
core and mirror, other blocks schematic). Time is each corner's bench from start to end on one thread, two
corners at a time; the five took 8 min 13 s of CPU together.

| Corner | freq_error_ppm | Worst code | amplitude_vpp | Core current, uA | rneg_ohm | Time |
|---|---|---|---|---|---|---|
| tt | 0.066 | 31 | 0.679 | 183.8 | 722 | 99 s |
| ss_cold | 0.057 | 31 | 0.655 | 210.8 | 864 | 112 s |
| ss_hot | 0.066 | 31 | 0.712 | 282.3 | 624 | 90 s |
| ff_cold | 0.067 | 31 | 0.632 | 138.3 | 812 | 110 s |
| ff_hot | 0.068 | 31 | 0.736 | 183.0 | 592 | 91 s |

The error is largest at code 31, where five bits are on and B5 off, and it grows with the number of bits
on. We have not traced it. A likely cause is the banks' sharing of one plate-bias divider (MID droops as bits
turn on), which the single-bit runs do not see. At tt the pulled frequency runs from 24.003119 MHz at code 0 to
23.998868 MHz at code 63.

The four forced runs take about a minute at each corner, the detector run about 20 s and the 64 codes of
the macro 20 to 40 s. Each code's `.ac` finds its own operating point directly, in about 0.35 s. The latch
is what makes the macro's operating point slow: at tt one `.op` takes 0.2 s with the latch held and 2.3 s
without, where the first Newton iteration fails and gmin and then the sources are stepped. Before
the latch was held by sources, the operating point stepped gmin at every code at ff_cold (about 4 s a
code, 5 min 48 s for the bench) and at ss_cold, and a `.nodeset` from a first operating point did not
help, because `.ac` starts its operating point afresh. The tests in `tests/test_model.py` run the model
in Icarus on `tests/cases/model_params.txt` and check code 37 within 0.1 ppm of the network equation
solved by hand.
