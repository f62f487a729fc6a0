# Bank step, attempt 3

Unit capacitor 11.8 um square, binary 1 to 32 units per pin, and a MIM fixed
load of 11.6 pF on each pin. The attempt began at 11.7 um; with the bank held
at each corner's own regulated VDET, code 63 at ff_hot fell just under 13 pF,
and 11.8 um restored it.

Run: the `bank` bench at the five corners on the whole macro, at each corner's
own regulated point.

Figure: largest step 0.172 pF at ss_hot and 0.155 pF at tt, against at most
0.12 pF. Code 0 read 6.76 pF at ss_cold and code 63 13.09 pF at ff_hot, so
both span rows were met.

Why it missed: even a fixed load that did not move at all, exactly 7 pF at
every corner, would leave an average step of 6 pF x 1.255 / 63 = 0.1195 pF at
the cap-high corners, with 1.255 the measured ratio of the effective load
between the cap corners, and the largest step of a binary bank always exceeds
its average. The bank stays sized for the span, because a crystal that the
span misses cannot be trimmed at all.
