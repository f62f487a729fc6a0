* Aarxo top level

.subckt aarxo VDD VSS XI XO IREF B0 B1 B2 B3 B4 B5 CLK

* Bias and amplitude loop
xbias VDD VSS IREF bypass nb vbd bias_ref
xdet VDD VSS XI vbd nb run bypass vdet vset amp_detector
xreg VDD VSS vdet vset nb iin reg bypass run amp_regulator
xmir VDD VSS iin XO nb fvf_mirror

* Core and pin loads, equal on both pins
xcore XI XO VSS xo_core
xbankxi XI VDD VSS B0 B1 B2 B3 B4 B5 load_bank
xbankxo XO VDD VSS B0 B1 B2 B3 B4 B5 load_bank
xloadxi XI VSS pin_load
xloadxo XO VSS pin_load

* Clock out
xsq VDD VSS XI CLK squarer

* Wire estimates
* pins run about 150 um to the banks, nb and iin about 200 um
cwxi XI VSS 30f
cwxo XO VSS 30f
cwnb nb VSS 25f
cwiin iin VSS 25f
cwvdet vdet VSS 10f
cwvset vset VSS 10f

.ends aarxo
