trim dac ratios
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/startup.spice
.include ../spice/currgen.spice
.include ../spice/core.spice
.include ../spice/trim_dac.spice

.param code=0
.param enable=1
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b7={floor(code/128)-2*floor(code/256)}

vdd vdd 0 {vdd}

* core
xcore vdd vdd 0 pg pc iu core

* untrimmed copy into vgen's level
vcopy iu 0 0.77

* code and enable
vd0 d0 0 {vdd*b0}
vd1 d1 0 {vdd*b1}
vd2 d2 0 {vdd*b2}
vd3 d3 0 {vdd*b3}
vd4 d4 0 {vdd*b4}
vd5 d5 0 {vdd*b5}
vd6 d6 0 {vdd*b6}
vd7 d7 0 {vdd*b7}
ven cal_en 0 {vdd*enable}

xdac vdd 0 pg pc d0 d1 d2 d3 d4 d5 d6 d7 d0 d1 d2 d3 d4 d5 d6 d7 cal_en iout iramp trim_dac
cwpg pg 0 300f $ wire estimate of the level above, pg runs along the dac

* oscillator mirror input
viout iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

viramp iramp 0 0.5

.control
set num_threads=1

op
let ratio = i(viout)/i(vcopy)
echo "ratio_code0 = $&ratio"

alterparam code=255
reset
op
let ratio = i(viout)/i(vcopy)
echo "ratio_code255 = $&ratio"

dc viramp 0 1.2 0.1
let current = i(viramp)
let flat = 100*maximum(abs(current/current[5] - 1))
echo "iramp_flat_pct = $&flat"

alterparam code=85
reset
op
let ratio = i(viramp)/i(viout)
echo "iramp_over_iout = $&ratio"

* with cal_en low every bit goes to the dump and iramp keeps the fixed part alone
alterparam enable=0
alterparam code=0
reset
op
let fixed_only = i(viramp)
set fixed_level = $&fixed_only
alterparam code=255
reset
op
let off = (i(viramp) - $fixed_level)*1e9
echo "iramp_bits_off_na = $&off"
.endc

.end
