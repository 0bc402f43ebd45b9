trim dac alone, drawn, on the core's schematic pg and pc
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/startup.spice
.include ../spice/currgen.spice
.include ../spice/core.spice
.include ../spice/trim_dac.spice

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
cwpg pg 0 300f $ wire estimate of the level above, pg runs along the dac

* oscillator mirror input
viout iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

viramp iramp 0 0.5

.control
set num_threads=1

op
let low = i(viout)
set iout_code0 = $&low

alterparam code=255
reset
op
let ratio = i(viout)/$iout_code0
echo "ratio_255_0 = $&ratio"

alterparam code=85
reset
op
let ratio = i(viramp)/i(viout)
echo "iramp_over_iout_85 = $&ratio"
.endc

.end
