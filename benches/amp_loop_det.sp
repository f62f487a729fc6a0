Aarxo amplitude detector driven by a 24 MHz carrier with stepped amplitude

* amp_loop.py adds the carrier source, XI's DC level plus a 24 MHz sine whose
* peak to peak amplitude steps through a table at zero crossings, and reads
* amp_loop_det.txt. The detector runs on its own bias lines in the regulated
* state. The regulator's pair loads VDET with about 1 pF, which is left out
* beside the 70 pF hold capacitor.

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

.control
set num_threads=1
save v(xi) v(vdet) v(vset)
tran 0.4n {tstop} 0 0.4n
set wr_singlescale
set wr_vecnames
wrdata amp_loop_det.txt v(xi) v(vdet) v(vset)
.endc

.end
