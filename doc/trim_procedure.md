# Aarxo trim procedure

Each part is trimmed once on the tester, with its crystal fitted. The trim
logic (`rtl/xo_trim.sv`) counts the macro's clock against the tester's reference
over a gate window and searches the 6-bit load code, so the tester only has to
supply a clock, two numbers and a start, wait, and program the code that the
logic found. The load code moves the effective load on XI and XO, and more load
lowers the frequency, so the search is a plain successive approximation from B5
down, followed by one more comparison with the next code up.

## Ports used by the tester

| Port | Dir | Tester's use |
|---|---|---|
| clk_ref | in | reference clock, up to 50 MHz |
| rst_n | in | asynchronous reset, low active; its release is synchronised to clk_ref inside the logic |
| start | in | a rising edge starts a search; an edge while `busy` is high is ignored |
| clk_osc | in | the macro's CLK |
| window[25:0] | in | gate length in clk_ref cycles |
| target[25:0] | in | the count that 24 MHz gives over the gate |
| code[5:0] | out | B5..B0; drives the bank during the search and holds the result afterwards |
| count[25:0] | out | clk_osc cycles counted over the last gate that closed; after `done`, the count of the chosen code |
| busy | out | high from `start` until the search ends |
| done | out | high when a search has ended normally, until the next `start` |
| error | out | high when a search has ended because clk_osc did not answer, until the next `start` |

During the search, `code` must reach the macro's B0..B5, since each step
measures the frequency at the code under test. The programmed code takes over
from `code` only after the trim.

## Window and target

The window sets the count resolution. With a gate of 2^22 oscillator cycles
(about 175 ms), one count is 0.24 ppm, which is small against the bank's step of
about 1.7 to 3.0 ppm near 24 MHz. The window is given in clk_ref cycles and the target is the
count that an oscillator exactly at 24 MHz would give over it:

    window = round(T_gate * f_ref)
    target = round(window * 24 MHz / f_ref)

For a 12 MHz reference, for example, `window` = 2,097,152 (174.8 ms) and
`target` = 4,194,304. Both fields are 26 bits wide, so the gate can reach
2^26 - 1 reference cycles and the count 2^26 - 1 oscillator cycles (2.8 s at
24 MHz). A target above 2^26 - 1 is a setup error of the tester program.

The reference's error goes straight into the trimmed frequency, 1 ppm for
1 ppm, so the reference should be better than 0.1 ppm (a disciplined source or
a tester clock with a calibration of that order).

## Steps

1. Power the die, with VDD between 1.62 and 1.98 V and 10 uA into IREF, and the
   crystal fitted. The macro starts by itself. With the real crystal the
   amplitude takes about 0.8 ms to grow and settle (an estimate in the
   datasheet), and VSET returns to its set point through its 1.2 ms filter
   after the detector's bypasses open, so the tester waits at least 10 ms
   after the supply and IREF are up. A search started earlier still gets full windows, because the logic
   opens each gate only after clk_osc has answered, but the frequency moves
   while the amplitude and the bias settle.
2. Hold `rst_n` low for at least two clk_ref cycles with clk_ref running and
   `start` low, then release it and wait two more clk_ref cycles. A `start`
   that is already high when the reset releases counts as a rising edge.
3. Set `window` and `target`, which must stay constant for the whole search.
4. Raise `start` for at least one clk_ref cycle. `busy` rises on the next
   clk_ref edge.
5. Wait for `busy` to fall. The search takes eight gates (six bits, then the
   found code and its upper neighbour, or seven when the found code is 63),
   each the window plus a few cycles of synchroniser round trip, so about 1.4 s
   with a 175 ms gate. A tester that
   polls should time out after 8 x 2 window lengths plus 10 ms.
6. Read `done`, `error`, `code` and `count`.
   * `done` high: `code` is the trimmed code, and `count` its count. The
     remaining error, (count / target - 1), is at most about half a step plus
     one count.
   * `error` high: see below.
7. Program `code` into the part's non-volatile trim bits, B5 first as the most
   significant bit.
8. Check the programmed part: with the programmed code driving the bank,
   measure CLK with a counter on the tester over the same gate and compare it
   with 24 MHz. The limit is the specification's 2 ppm plus the reference's
   error.

## Codes at the ends of the range

The search ends normally at code 0 or 63 when the crystal is pulled outside the
bank's span, which is about 7 to 13 pF of effective load at the five sign-off
corners (the datasheet gives the figures). A part whose result is 0 or 63 and
whose (count / target - 1) exceeds 2 ppm can't be trimmed with its crystal and
is rejected. With a crystal that is exactly 24 MHz at 10 pF, the `model` bench
finds +110 to +162 ppm at code 0 and -34 to -61 ppm at code 63 over the five
corners, which covers crystal offsets of 25 ppm either way, and the `trim`
bench runs the search on the model over those offsets.

## On error

`error` means that one of the two toggles between the clock domains did not
come back within two window lengths (64 clk_ref cycles for a window under 32),
which happens only when clk_osc is not
running: no crystal or an open crystal pin, no IREF, the supply out of range, or
CLK not routed to clk_osc. `code` is then the code under test when the search
stopped and must not be programmed.

1. Check VDD, the IREF current and the clk_osc connection.
2. Wait 10 ms, reset the logic (step 2) and run the search once more.
3. A second `error` rejects the part.

The logic raises `error` after two window lengths without an answer, so a part
with no clock costs the tester about 350 ms with a 175 ms gate, not a hang.
