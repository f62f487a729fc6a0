# Bank step, attempt 2

Unit capacitor 11.3 um square, binary 1 to 32 units per pin, and a MIM fixed
load of 12.5 pF on each pin.

Run: the `bank` bench at the five corners on the whole macro, at each corner's
own regulated point.

Figure: largest step 0.163 pF at ss_cold, against at most 0.12 pF. Code 0 read
7.06 pF at ss_cold, so the span row missed too, and code 63 12.51 pF at ff_hot.

Why it missed: with the fixed load on MIM as well, every part of the effective
load follows the MIM corner, so the span at the cap-low corners needs steps of
at least 0.121 pF at ff, which are 0.155 to 0.17 pF at ss. The larger fixed
load also lifted code 0 above 7 pF.
