* top measurement, a stand-in thorncal whose done never rises
.subckt thorncal vdd vss clk rst_n recal iout vref done busy
vref vref vss 0.78
rdone done vss 1
iiout vdd iout 2u
vd0 d0 vss 0
vd1 d1 vss 0
vd2 d2 vss 0
vd3 d3 vss 0
vd4 d4 vss 0
vd5 d5 vss 0
vd6 d6 vss 0
vd7 d7 vss 0
.ends thorncal
vdd vdd 0 1.8
xdut vdd 0 clk rst_n recal iout vref done busy thorncal
viout iout iload 0
rload iload 0 100k
vcap capcopy 0 pwl(0 0 1u 0 2u 1)
ccap capcopy 0 5p
