Aarxo core alone: transconductance at the start-up current

* The mirror is replaced by an ideal 1 mA source; gm is a property of the core
* device at that drain current, whatever supplies it. The bias resistor sets
* XO = XI at DC.
.param idrain=1m

vdd VDD 0 {vdd}
idrain VDD XO dc {idrain}
xdut XI XO 0 xo_core

* AC drive on XI and an AC short on XO through large capacitors
vdrive drive 0 dc 0 ac 1
cdrive drive XI 1
cshort XO sense 1
vsense sense 0 dc 0

.control
set num_threads=1
op
let xo_v = v(xo)
let xi_v = v(xi)
echo "xo_v = $&xo_v"
echo "xi_v = $&xi_v"
ac lin 1 1e6 1e6
* the drain pulls its AC current out of vsense
let gm_ms = -1e3*real(i(vsense)/v(xi))
echo "gm_ms = $&gm_ms"
.endc

.end
