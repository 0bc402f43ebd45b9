dac steps and vref
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/startup.spice
.include ../../spice/currgen.spice
.include ../../spice/core.spice
.include ../../spice/trim_dac.spice
.include ../../spice/vgen.spice

.param code=0
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b7={floor(code/128)-2*floor(code/256)}

vsupply vdd 0 {vdd}

* core and vgen as in the top level
xcore vdd vdd 0 pg pc iu core
xvgen vdd 0 iu vref vgen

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
cwpg pg 0 300f $ wire estimate of the level above
cwpc pc 0 150f $ wire estimate of the level above

* oscillator mirror input, as in the top bench
viout iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6

* ramp half held at mid-ramp
viramp iramp 0 0.4

.control
set num_threads=1

* output half at code 0, each bit alone, and full scale
* each op makes a new plot, so levels carry over in variables
op
set fixed_level = "$&i(viout)"
echo "iout_fixed = $&i(viout)"
echo "iramp_fixed = $&i(viramp)"
echo "vref = $&v(vref)"
foreach code 1 2 4 8 16 32 64 128
  alterparam code = $code
  reset
  op
  let step = i(viout) - $fixed_level
  echo "iout_code_$code = $&step"
end
alterparam code = 255
reset
op
echo "iout_full = $&i(viout)"
.endc
.end
