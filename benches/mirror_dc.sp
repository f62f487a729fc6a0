Aarxo mirror alone: output current at the start-up input current

.param iin=200u xo_level=0.5

vdd VDD 0 {vdd}

* NB from a 10 uA diode, as the reference block's own
iref VDD nb dc 10u
xnr nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

iiin iin 0 dc {iin}
xdut VDD 0 iin out nb fvf_mirror

* output held at the core's class-C XO level
vout out 0 {xo_level}

.control
set num_threads=1
op
let iout_ua = 1e6*i(vout)
let iin_v = v(iin)
let nb_v = v(nb)
echo "iin_v = $&iin_v"
echo "nb_v = $&nb_v"
echo "iout_ua = $&iout_ua"
.endc

.end
