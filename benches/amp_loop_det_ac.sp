Aarxo amplitude detector at XI's DC level, small signal from XI to VDET, VSET and pk

* amp_loop.py writes xi_level and reads amp_loop_det_ac.txt. The circuit is
* the detector deck's, in the regulated state, with XI held at its DC level
* and no carrier. pk, the positive peak that VSET's filter capacitor returns
* to, is the only inner net probed. The bench takes the slow paths from here:
* dg's gate bias (30 pF with 13 MOhm) and VSET's filter (20 MOhm with 60 pF).

vdd VDD 0 {vdd}

* Reference current with its source impedance
iref 0 IREF dc 10u
rref IREF 0 10Meg
cref IREF 0 1p
xbias VDD 0 IREF bypass nb vbd bias_ref

* regulated state: REG high, bypasses open
vreg reg 0 {vdd}
vbyp bypass 0 0

xdet VDD 0 xi vbd nb reg bypass vdet vset amp_detector
cwvdet vdet 0 10f

vxi xi 0 dc {xi_level} ac 1

.control
set num_threads=1
save v(vdet) v(vset) v(xdet.pk)
ac dec 20 1 1Meg
set wr_singlescale
set wr_vecnames
wrdata amp_loop_det_ac.txt v(vdet) v(vset) v(xdet.pk)
.endc

.end
