* top measurement, a stand-in thorncal with a known current, reference, code and supply current
.subckt thorncal vdd vss clk rst_n recal iout vref done busy
vref vref vss 0.78
idone vss done pulse(0 1.8 20u 1n 1n 1 2)
rdone done vss 1
iiout vdd iout 2u
isupply vdd vss 10u
vd0 d0 vss 1.8
vd1 d1 vss 0
vd2 d2 vss 1.8
vd3 d3 vss 0
vd4 d4 vss 0
vd5 d5 vss 1.8
vd6 d6 vss 0
vd7 d7 vss 1.8
.ends thorncal
vdd vdd 0 1.8
xdut vdd 0 clk rst_n recal iout vref done busy thorncal
viout iout iload 0
rload iload 0 100k
vcap capcopy 0 pwl(0 0 1u 0 2u 1)
ccap capcopy 0 5p
