* Small macro for the sense deck's tests

.subckt aarxo VDD VSS XI XO IREF B0 B1 B2 B3 B4 B5 CLK
xbias VDD VSS IREF nb bias_ref
xmir VDD VSS nb
+ XO fvf_mirror
* two banks on one cell
xbankxi XI VDD VSS B0 B1 B2 B3 B4 B5 load_bank
xbankxo XO VDD VSS B0 B1 B2 B3 B4 B5 load_bank
xcore XI XO VSS xo_core
cwnb nb VSS 25f
.ends aarxo
