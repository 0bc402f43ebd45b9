* trim_dac_cell measurement, a stand-in dac giving (115 + code) units at iout and (116.5 + code) at iramp
.param vdd=1.8
.subckt core vdd vsu vss pg pc iu
iiu vdd iu 2u
.ends core

.subckt trim_dac vdd vss pg pc d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 r4 r5 r6 r7 cal_en iout iramp
bcode code vss v = (v(d0,vss) > 0.9) + 2*(v(d1,vss) > 0.9) + 4*(v(d2,vss) > 0.9) + 8*(v(d3,vss) > 0.9)
+ + 16*(v(d4,vss) > 0.9) + 32*(v(d5,vss) > 0.9) + 64*(v(d6,vss) > 0.9) + 128*(v(d7,vss) > 0.9)
bout vdd iout i = 10n*(115 + v(code,vss))
bramp vdd iramp i = 10n*(116.5 + v(code,vss))
.ends trim_dac

.param code=0
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b7={floor(code/128)-2*floor(code/256)}

vdd vdd 0 {vdd}

* core, schematic
xcore vdd vdd 0 pg pc iu core
vcopy iu 0 0.77

* one code on both halves, enabled
vd0 d0 0 {vdd*b0}
vd1 d1 0 {vdd*b1}
vd2 d2 0 {vdd*b2}
vd3 d3 0 {vdd*b3}
vd4 d4 0 {vdd*b4}
vd5 d5 0 {vdd*b5}
vd6 d6 0 {vdd*b6}
vd7 d7 0 {vdd*b7}
ven cal_en 0 {vdd}

xdac vdd 0 pg pc d0 d1 d2 d3 d4 d5 d6 d7 d0 d1 d2 d3 d4 d5 d6 d7 cal_en iout iramp trim_dac

* oscillator mirror input
viout iout load 0
rload load 0 100k

viramp iramp 0 0.5

