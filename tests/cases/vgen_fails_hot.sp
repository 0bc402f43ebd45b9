* vgen measurement, a stand-in whose operating point fails above 80 C
.subckt core vdd vsu vss pg pc iu
iiu vdd iu 2u
.ends core

.subckt vgen vdd vss iin vref
rdiode iin vss 390k tc1=150u
rfilter iin vref 7k
cfilter vref vss 1.5p

* no solution above 80 C
bflip vss flip i = (temper > 80)*(v(flip,vss) < 0.5 ? 1u : -1u)
rflip flip vss 1meg
.ends vgen

vdd vdd 0 1.8
xcore vdd vdd 0 pg pc iu core
xvgen vdd 0 iu vref vgen
