* startup measurement, stand-ins with a 5 us current settling, a 2 us pg settling and 5 nA from vsu
.subckt core vdd vsu vss pg pc iu
bpg pg vss v=1.0 + 0.2*exp(-max(time - 10u, 0)/2u)
isu vsu vss 5n
.ends core
.subckt vgen vdd vss iin vref
rin iin vss 1k
.ends vgen
.subckt trim_dac vdd vss pg pc d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 r4 r5 r6 r7 cal_en iout iramp
bout vdd iout i=2u*(1 - exp(-max(time - 10u, 0)/5u))
.ends trim_dac
vdd vdd 0 pwl(0 0 10u 1.8)
vsu vsu 0 pwl(0 0 10u 1.8)
xcore vdd vsu 0 pg pc iu core
xvgen vdd 0 iu vref vgen
vhigh high 0 pwl(0 0 10u 1.8)
xdac vdd 0 pg pc high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high iout iramp trim_dac
viout iout iload 0
rload iload 0 100k
vramp iramp 0 0.5
