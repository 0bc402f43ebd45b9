* startup_slow measurement, stand-ins for a core that stays dead after a 1 ms ramp: 0.36 nA out
.subckt core vdd vsu vss pg pc iu
bpg pg vss v=1.5
isu vsu vss 20n
.ends core
.subckt vgen vdd vss iin vref
rin iin vss 1k
.ends vgen
.subckt trim_dac vdd vss pg pc d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 r4 r5 r6 r7 cal_en iout iramp
bout vdd iout i=0.36n
.ends trim_dac
vdd vdd 0 pwl(0 0 1m 1.8)
vsu vsu 0 pwl(0 0 1m 1.8)
xcore vdd vsu 0 pg pc iu core
xvgen vdd 0 iu vref vgen
vhigh high 0 pwl(0 0 1m 1.8)
xdac vdd 0 pg pc high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high iout iramp trim_dac
viout iout iload 0
rload iload 0 100k
vramp iramp 0 0.5
