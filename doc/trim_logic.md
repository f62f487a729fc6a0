# Trim logic

`rtl/xo_trim.sv` picks the load code on the tester. It counts the macro's clock over a gate of a known
number of reference cycles, compares the count with the count that 24 MHz would give, and searches the six
bank bits from B5 down. The code it ends on is the one to program. The logic runs on two unrelated clocks,
the tester's reference (`clk_ref`) and the macro's CLK (`clk_osc`), and only the counter and its two
synchronisers run on `clk_osc`.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk_ref | in | tester reference, up to 50 MHz |
| rst_n | in | asynchronous reset, active low, released on clk_ref |
| start | in | a rising edge starts a search; ignored while busy |
| clk_osc | in | CLK of the macro |
| window[25:0] | in | gate length in clk_ref cycles |
| target[25:0] | in | count expected at 24 MHz, window x 24 MHz / f_ref |
| code[5:0] | out | B5..B0, the code under test during a search and the found code after it |
| count[25:0] | out | count of the last window during a search, the found code's count after it |
| busy | out | a search is running |
| done | out | the last search ended with a code |
| error | out | the last search ended because a handshake did not come back |

`window`, `target` and `start` are sampled on `clk_ref` and must be held steady during a search. All outputs
come straight from flops that the reset clears, so they are known from the moment `rst_n` falls.

## One measurement

A measurement is a handshake of two levels, `arm` and `gate`, which go from the reference domain through
two-flop synchronisers into the oscillator domain and come back through two more:

1. The logic waits until both returned levels are low, so the oscillator counter has been cleared.
2. It raises `arm`. When the returned `arm` (the "opened" answer) arrives, the oscillator clock is known to
   run, and only then does the logic raise `gate` and start counting `window` reference cycles.
3. The oscillator counter counts every `clk_osc` edge while its synchronised `gate` is high.
4. After `window` cycles the logic drops `gate`. Once the returned `gate` has been seen high and then low
   (the "closed" answer), the counter has stopped at least one reference cycle earlier, and its value is
   taken into `count`. Then `arm` falls and the counter clears.

Both ends of the gate reach the counter through the same synchroniser, so the counted interval is
`window` reference cycles to within one oscillator cycle at either end. A start before the oscillator runs
only delays the first window. Without the opened answer it would shorten it, by about 12,000 counts in the
case of design review R10.

If an answer does not come back within two window lengths (at least 64 reference cycles), the search stops
with `error` high, `done` low and both levels dropped. That happens when the clock is missing at the start
or stops during a window. A later start first waits for the returned levels to fall, so a stale level from a
stopped clock ends in `error` again rather than in a wrong count.

## The search

The successive-approximation part measures six codes. It starts with `found` = 0 and tries
`found | 2^k` for k = 5 down to 0, and it keeps the bit when the count exceeds `target`, because more load
lowers the frequency. For a monotonic bank that leaves the code just below the crossing: the count at
`found` exceeds the target and the count at `found + 1` does not.

The search then measures `found` and `found + 1` again and keeps the one whose count is nearer the target
(on a tie it keeps `found`). Without this step the error could reach a whole step, 2 to 3 ppm, instead of
half of one. At code 63 there is no upper neighbour, and the search ends after the seventh window.

An example from the logic bench, a -14 ppm crystal with a 2^21-cycle window (target 2,097,144): the first
six windows try 32, 16, 24, 20, 18 and 19, and keep 16 and 18 (counts 2,097,153 and 2,097,145). Code 18 then
counts 2,097,145 and code 19 counts 2,097,141, so 18 is kept, at 0.33 ppm above 24 MHz where 19 would be
1.45 ppm below.

## Timing of a trim

A search takes eight windows plus about eight reference cycles and a few oscillator cycles of handshake
each. With the tester's plan of a 2^22-cycle window (175 ms, 0.24 ppm a count):

| Reference | window | target | Search |
|---|---|---|---|
| 1 MHz | 174,763 | 4,194,312 | 1.399 s |
| 50 MHz | 8,738,133 | 4,194,304 | 1.398 s (computed) |

The 1 MHz time is the trim bench's `search_ns`. The count fits in 26 bits for any window at a
reference of 24 MHz or more (design review R14). The logic does not wait for the crystal to settle after a
code change. The real crystal's envelope settles in 2 Lm / Rm, 0.3 to 1.1 ms, which costs at most about
0.5 ppm on the first windows, where the count is far from the target, and a few hundredths of a ppm in the
last two.

## Clock crossings

| From | To | Path |
|---|---|---|
| arm, gate (clk_ref) | clk_osc | two-flop synchroniser each |
| synchronised arm, gate (clk_osc) | clk_ref | two-flop synchroniser each |
| cycles[25:0] (clk_osc) | count (clk_ref) | taken only after the closed answer, when it has been still for at least one reference cycle |
| reset_n (clk_ref) | clk_osc flops, asynchronous clear | released while every oscillator flop's input equals its reset value |

The constraints declare the clocks asynchronous, so none of these paths is timed. The count bus is read
only after the closed answer, so it has at least one whole reference period to settle.

## Verification

| Bench | Tool | What it does | Figure |
|---|---|---|---|
| `trim_logic` | Verilator | the logic around the model, eleven cases | failures |
| `trim_reset` | Icarus | outputs checked at seven moments around reset | unknown_outputs |
| `trim` | Verilator | the model with this corner's block parameters, eleven crystal offsets | error_ppm |
| `trim_flow` | OpenROAD flow | synthesis to routing on sky130hd, two corners | setup_slack_ns, hold_slack_ns, route_violations |

`trim_logic` runs `benches/xo_trim_tb.sv` once per case with the parameters of
`tests/cases/xo_params_logic.txt`, a 1 MHz reference and a 2^21-cycle window. Before each search it reads
the model's frequency at all 64 codes. It then checks every window's count against the model within two
counts, redoes the search's decisions from its own counts, and checks that the code it kept is the nearest
to 24 MHz within two counts. The cases are:

| Case | Offset, ppm | Checks |
|---|---|---|
| offset | -25, -14, -3, +11, +25 | whole search with the oscillator running |
| startup | +18 | start at time zero, oscillator enabled with the search, through the model's start-up |
| no_clock | 0 | no clock at all: `error` after two window lengths, `done` low |
| lost_clock | 0 | clock stopped in the third window: `error`, and the first two counts right |
| reset_mid | -20 | reset in the third window: outputs cleared at once, then a whole search |
| start_busy | +4 | a second start in the second window: ignored, exactly eight windows |
| longest_window | 0 | window 2^26 - 1 at a 50 MHz reference: the first count (32.2 million) right |

Run with `signoff sim signoff/aarxo.toml trim_logic --corner tt --samples 0`, the bench reported no failures
in 3.0 minutes, of which the longest-window case takes about one. `trim_reset` reported no unknown output.
The planted fault `tests/faults/trim_nearest_step.patch` turns the nearest-neighbour comparison round. On a
patched copy, `benches/trim_logic.py` reported 9 failures in 6 of the 11 cases.

The `trim` bench runs `benches/model_params.py` for the corner, then the model and the logic in Verilator with
a 1 MHz reference and a 2^22-cycle window at crystal offsets of -25 to +25 ppm in steps of 5. After each search
it reads the model's frequency at every code. `error_ppm` is the largest distance from 24 MHz of the
frequency at the code the search kept, and `best_code_error_ppm` the same for the best of the 64 codes, which
is the bank's own limit. One offset takes about 14 s of CPU, so the eleven take about 2.6 minutes after
the block runs.

At tt, run with the model and its parameter script beside the logic (`signoff sim signoff/aarxo.toml trim
--corner tt --samples 0`), every offset ended on the best code, and `error_ppm` read 0.893 ppm at +5 ppm.
The codes ran from 22 at -25 ppm to 46 at +25 ppm, about 2.5 ppm a step. The other corners have not been
run.

## Flow

`flow/config.mk` and `flow/constraint.sdc` take the logic through the kit's stock OpenROAD flow on sky130hd
with `CORNERS = slow fast` (ss at 100 C and 1.60 V, ff at -40 C and 1.95 V, the Liberty files nearest the
macro's range), a 5% derate on early and late delays, `clk_ref` at 50 MHz and `clk_osc` at 30 MHz.
`benches/trim_flow.py` runs it in its own folder and reads the routed design back into OpenSTA with both
corners and the flow's extracted parasitics (`flow/timing.tcl`).

| Figure | Value |
|---|---|
| worst setup slack, slow | 2.576 ns |
| worst setup slack, fast | 11.877 ns |
| worst hold slack, slow | 0.677 ns |
| worst hold slack, fast | 0.088 ns |
| routing and antenna violations | 0 |
| flow run | 7.5 minutes, 11.6 CPU-minutes on 2 threads |

These figures are from `signoff sim signoff/aarxo.toml trim_flow --corner tt --samples 0`. The slow
corner's worst setup path runs from the `target` input through the distance comparison into
`count`. The Liberty files stop at 100 C, so the 125 C end of the macro's range is not timed.
