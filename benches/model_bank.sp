Aarxo load bank on one pin, admittance at 24 MHz at code 0 and with each bit alone

* model_params.py adds the .param line with the pin's DC level and reads the
* printed rows, one a case: code 0, then B0 to B5 alone.

vdd VDD 0 {vdd}
vpin PIN 0 dc {pin_level} ac 1
vb0 B0 0 0
vb1 B1 0 0
vb2 B2 0 0
vb3 B3 0 0
vb4 B4 0 0
vb5 B5 0 0
xbank PIN VDD 0 B0 B1 B2 B3 B4 B5 load_bank

.control
set num_threads=1
set numdgt=10
op
let vsup = v(vdd)
set vsup = $&vsup
set case = 0
while $case < 7
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  alter vb3 dc = 0
  alter vb4 dc = 0
  alter vb5 dc = 0
  if $case = 1
    alter vb0 dc = $vsup
  end
  if $case = 2
    alter vb1 dc = $vsup
  end
  if $case = 3
    alter vb2 dc = $vsup
  end
  if $case = 4
    alter vb3 dc = $vsup
  end
  if $case = 5
    alter vb4 dc = $vsup
  end
  if $case = 6
    alter vb5 dc = $vsup
  end
  ac lin 1 24e6 24e6
  let y = -i(vpin)
  let yre = real(y)
  let yim = imag(y)
  echo "bank $case $&yre $&yim"
  let next = $case + 1
  set case = $&next
end
.endc

.end
