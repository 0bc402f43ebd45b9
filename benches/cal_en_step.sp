cal_en stepped with the code held
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/startup.spice
.include ../spice/currgen.spice
.include ../spice/core.spice
.include ../spice/trim_dac.spice
.include ../spice/vgen.spice
.include ../spice/ramp.spice
.include ../spice/comp.spice

vdd vdd 0 {vdd}

* blocks as in the top level, with its wire estimates
xcore vdd vdd 0 pg pc iu core
xvgen vdd 0 iu vref vgen
xramp vdd 0 iramp rst run vramp ramp
xcomp vdd 0 pg pc vramp vref 0 cal_en compout comp
cwpg pg 0 300f
cwpc pc 0 150f
cwvramp vramp 0 10f
cwvref vref 0 20f
cwiramp iramp 0 15f
cwiu iu 0 10f

* both halves at the code that the search reaches, set again by the run below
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
xdac vdd 0 pg pc d0 d1 d2 d3 d4 d5 d6 d7 d0 d1 d2 d3 d4 d5 d6 d7 cal_en iout iramp trim_dac

* cal_en as the logic drives it at a background search's start and end, ramp held in reset
vcal cal_src 0 pwl(0 0 4u 0 4.002u {vdd} 16u {vdd} 16.002u 0)
rcal cal_src cal_en 1k
vrst rst 0 {vdd}
vrun run 0 0

* oscillator mirror input on iout, second comparator input on vref
viout iout iload 0
xload iload iload 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xvrefload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bench copy of the ramp capacitor, charged at 1 V/us
vcap capcopy 0 pwl(0 0 100n 0 1100n 1)
xcap capcopy 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=4 mult=4

.control
set num_threads=1

* code from the current at the wait code, as the ramp bench predicts it
tran 1n 1000n
linearize
let i_unit = mean(i(viout)[300,900])/(115 + 85)
let cap_copy = -mean(i(vcap)[300,900])*1e-6
let vref_level = mean(v(vref)[300,900])
let code = floor(cap_copy*vref_level/(16*125n*i_unit) - 116.5)
if code < 0
  let code = 0
end
if code > 255
  let code = 255
end
echo "code = $&code"
set code_level = $&code
alterparam code = $code_level
reset

save i(viout) i(vdd) v(vref) v(xcomp.bias_n)
tran 5n 28u
linearize

* sample index of a time: t/5 ns, cal_en edges at 4 us and 16 us
let k_rise = 800
let k_fall = 3200
let k_end = 5599
let i_held = mean(i(viout)[600,799])
let v_held = mean(v(vref)[600,799])
let i_dev = (i(viout)/i_held - 1)*100
let v_dev = (v(vref)/v_held - 1)*100

* peak deviation after each edge, and the last sample past 0.1 %
let index = vector(length(i_dev))
let i_rise_max = vecmax(i_dev[k_rise,k_fall-1])
let i_rise_min = vecmin(i_dev[k_rise,k_fall-1])
let i_fall_max = vecmax(i_dev[k_fall,k_end])
let i_fall_min = vecmin(i_dev[k_fall,k_end])
let v_rise_max = vecmax(v_dev[k_rise,k_fall-1])
let v_rise_min = vecmin(v_dev[k_rise,k_fall-1])
let v_fall_max = vecmax(v_dev[k_fall,k_end])
let v_fall_min = vecmin(v_dev[k_fall,k_end])
let i_peak = vecmax(abs(i_dev[k_rise,k_end]))
let v_peak = vecmax(abs(v_dev[k_rise,k_end]))
let i_over = (abs(i_dev) gt 0.1)*index
let v_over = (abs(v_dev) gt 0.1)*index
let i_back_rise = (vecmax(i_over[k_rise,k_fall-1]) - k_rise)*5n*1e6
let i_back_fall = (vecmax(i_over[k_fall,k_end]) - k_fall)*5n*1e6
let v_back_rise = (vecmax(v_over[k_rise,k_fall-1]) - k_rise)*5n*1e6
let v_back_fall = (vecmax(v_over[k_fall,k_end]) - k_fall)*5n*1e6

* zero where the deviation never passed 0.1 %
let i_back_rise = (i_back_rise gt 0)*i_back_rise
let i_back_fall = (i_back_fall gt 0)*i_back_fall
let v_back_rise = (v_back_rise gt 0)*v_back_rise
let v_back_fall = (v_back_fall gt 0)*v_back_fall
echo "iout_rise_max_pct = $&i_rise_max"
echo "iout_rise_min_pct = $&i_rise_min"
echo "iout_fall_max_pct = $&i_fall_max"
echo "iout_fall_min_pct = $&i_fall_min"
echo "vref_rise_max_pct = $&v_rise_max"
echo "vref_rise_min_pct = $&v_rise_min"
echo "vref_fall_max_pct = $&v_fall_max"
echo "vref_fall_min_pct = $&v_fall_min"
echo "iout_step_pct = $&i_peak"
echo "vref_step_pct = $&v_peak"

echo "iout_back_rise_us = $&i_back_rise"
echo "iout_back_fall_us = $&i_back_fall"
echo "vref_back_rise_us = $&v_back_rise"
echo "vref_back_fall_us = $&v_back_fall"

* comparator bias within 0.5 mV of its level at the end of the enabled span, about 1 % of the tail current
let bias_final = v(xcomp.bias_n)[k_fall-1]
let bias_over = (abs(v(xcomp.bias_n) - bias_final) gt 0.5m)*index
let comp_settle = (vecmax(bias_over[k_rise,k_fall-1]) - k_rise)*5n*1e6
let comp_settle = (comp_settle gt 0)*comp_settle
echo "comp_settle_us = $&comp_settle"

let idd_idle = -mean(i(vdd)[600,799])*1e6
let idd_enabled = -mean(i(vdd)[2800,3199])*1e6
echo "idd_idle_ua = $&idd_idle"
echo "idd_enabled_ua = $&idd_enabled"
let i_ua = i_held*1e6
echo "iout_ua = $&i_ua"
echo "vref_v = $&v_held"
.endc

.end
