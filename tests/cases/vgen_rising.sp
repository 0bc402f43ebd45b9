* vgen measurement, a stand-in whose vref is 2 uA on 390 kohm with tc1 = 150 ppm/C
.subckt core vdd vsu vss pg pc iu
iiu vdd iu 2u
.ends core

.subckt vgen vdd vss iin vref
rdiode iin vss 390k tc1=150u
rfilter iin vref 7k
cfilter vref vss 1.5p
.ends vgen

vdd vdd 0 1.8
xcore vdd vdd 0 pg pc iu core
xvgen vdd 0 iu vref vgen
