Small oscillator bench for the sense deck's tests

.param code=32
vdd VDD 0 pwl(0 0 1u {vdd})
iref 0 IREF dc 10u
xdut VDD 0 XI XO IREF B0 B1 B2 B3 B4 B5 CLK aarxo
rx XI XO 80

.include ../cells/aarxo.spice

.control
set num_threads=1
tran 1n 25u 0 1n
meas tran idd avg vdd#branch from=23u to=25u
let idd_ua = -idd*1e6 + 10
echo "idd_ua = $&idd_ua"
.endc

.end
