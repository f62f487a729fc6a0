Small oscillator bench
.param code=32
xdut VDD 0 XI XO IREF B0 B1 B2 B3 B4 B5 CLK aarxo
.param vdd=1.8
.param esr=80
.param code=46
