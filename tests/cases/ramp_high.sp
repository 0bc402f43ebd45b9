* ramp measurement, a stand-in ramp of 4.344 pF with 6 fC kicked in at the start, 10 fC out at the stop and 20 fC more taken from 0.785 to 0.795 V
.param vdd=1.8

.subckt trim_dac vdd vss pg pc d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 r4 r5 r6 r7 cal_en iout iramp
bcode code vss v = (v(d0,vss) > 0.9) + 2*(v(d1,vss) > 0.9) + 4*(v(d2,vss) > 0.9) + 8*(v(d3,vss) > 0.9)
+ + 16*(v(d4,vss) > 0.9) + 32*(v(d5,vss) > 0.9) + 64*(v(d6,vss) > 0.9) + 128*(v(d7,vss) > 0.9)
bout vdd iout i = 10n*(115 + v(code,vss))
bramp vdd iramp i = (v(cal_en,vss) > 0.9)*10n*(120 + v(code,vss))
.ends trim_dac

.subckt ramp vdd vss iin rst run vramp
* steering and reset switch across the middle of their edges, so the run starts and stops at the edges' midpoints
vsense iin split 0
bcharge split vramp i = i(vsense)*min(max((v(run,vss) - 0.45)/0.9, 0), 1)
bdump split vss i = i(vsense)*(1 - min(max((v(run,vss) - 0.45)/0.9, 0), 1)) + 1m*(v(split,vss) - 1)
breset vramp vss i = 1m*v(vramp,vss)*min(max((v(rst,vss) - 1.35)/0.45, 0), 1)

* capacitors
cramp vramp vss 4.3p
cparasitic vramp vss 30f
bwindow vramp vss i = ddt(2p*min(max(v(vramp,vss) - 0.785, 0), 10m))
rkeep vramp vss 1e15

* kicks, 10 fC with run and 4 fC with rst
bkick_run kick_run vss v = min(max((v(run,vss) - 0.45)/0.9, 0), 1)
ckick_run kick_run vramp 10f
bkick_rst kick_rst vss v = min(max((v(rst,vss) - 0.45)/0.9, 0), 1)
ckick_rst kick_rst vramp 4f
.ends ramp

vdd vdd 0 {vdd}

* code, set again by the bench
.param code=85
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b7={floor(code/128)-2*floor(code/256)}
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
viout iout load 0
rload load 0 100k

vrst rst 0 pwl(0 {vdd} 250n {vdd} 252n 0 2625n 0 2627n {vdd})
vrun run 0 pwl(0 0 250n 0 252n {vdd} 2375n {vdd} 2377n 0)
viin iramp iin 0
xramp vdd 0 iin rst run vramp ramp
vinn inn 0 0.78

vcap cap 0 pwl(0 0 100n 0 1100n 1)
ccap cap 0 4.3p

.options method=gear
