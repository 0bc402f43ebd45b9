ramp charge and capacitance
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/startup.spice
.include ../spice/currgen.spice
.include ../spice/core.spice
.include ../spice/trim_dac.spice
.include ../spice/ramp.spice
.include ../spice/comp.spice

vdd vdd 0 {vdd}

* core
xcore vdd vdd 0 pg pc iu core
viu iu 0 0.77

* code, set again by the run below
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
cwpg pg 0 300f $ wire estimate of the level above, pg runs along the dac

* oscillator mirror input
viout iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one ramp of 17 clock periods, then the search's two cycles of reset
* the search ramps for 16, one more lets vramp pass vref before the stop
vrst rst 0 pwl(0 {vdd} 250n {vdd} 252n 0 2625n 0 2627n {vdd})
vrun run 0 pwl(0 0 250n 0 252n {vdd} 2375n {vdd} 2377n 0)
viin iramp iin 0
xramp vdd 0 iin rst run vramp ramp

* comparator input load, enabled and not strobed
vinn inn 0 0.78
xcomp vdd 0 pg pc vramp inn 0 cal_en compout comp

* bench copy of the ramp capacitor, charged at 1 V/us
vcap capcopy 0 pwl(0 0 100n 0 1100n 1)
xcap capcopy 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=4 mult=4

* trapezoidal integration rings on i(viin); gear keeps its samples clean
.options method=gear

.control
set num_threads=1

* reference run at code 85
tran 1n 1000n
linearize
let i_unit = mean(i(viout)[300,900])/(115 + 85)
let cap_copy = -mean(i(vcap)[300,900])*1e-6
let vref = v(inn)[0]

* the search settles on the last code whose ramp stays below vref in 16 periods
* the ramp half carries 1.5 units more than the output half
let fixed_ramp = 116.5
let predicted = cap_copy*vref/(16*125n*i_unit) - fixed_ramp
let code = floor(predicted)
if code < 0
  let code = 0
end
if code > 255
  let code = 255
end
echo "code = $&code"

* vectors stay with the reference run's plot
set code_level = $&code
set vref_level = $&vref
set cap_level = $&cap_copy
alterparam code = $code_level
reset

tran 1n 2900n
linearize
let code = $code_level
let vref = $vref_level
let cap_copy = $cap_level
let fixed_out = 115
let fixed_ramp = 116.5

* sample index of a time: t/dt, run edges at 251 ns and 2376 ns
let dt = 1n
let k_start = 251
let k_stop = 2376

let v_end = v(vramp)[k_stop+150]
echo "vramp_end_v = $&v_end"

* every figure below is taken up to vref, so the ramp has to pass it first
if v_end < vref + 0.03
  echo Error: vramp ends at $&v_end V, less than 30 mV past vref
else
  let span = k_stop - k_start + 1
  let k_low = k_start + mean(v(vramp)[k_start,k_stop] lt 0.05)*span
  let k_top = k_start + mean(v(vramp)[k_start,k_stop] lt vref)*span
  let q_ramp = mean(i(viin)[k_low,k_top])*(k_top - k_low)*dt

  * against the design ratio of the two halves at this code
  let i_out = mean(i(viout)[1000,2000])
  let i_ramp = mean(i(viin)[k_start+20,k_top])
  let ratio = i_ramp/i_out*(fixed_out + code)/(fixed_ramp + code)
  echo "iramp_ratio = $&ratio"

  let cap = q_ramp/(v(vramp)[k_top] - v(vramp)[k_low])
  let cap_ff = cap*1e15
  echo "cap_per_volt_ff = $&cap_ff"
  let mim_ff = cap_copy*1e15
  let parasitic_ff = cap_ff - mim_ff
  echo "parasitic_ff = $&parasitic_ff"

  let v_before = v(vramp)[k_start-20]
  let v_a = v(vramp)[k_start+50]
  let v_b = v(vramp)[k_start+250]
  let v_line = v_a - (v_b - v_a)*50/200
  let q_start = (v_line - v_before)*cap*1e15
  echo "charge_start_fc = $&q_start"

  let v_c = v(vramp)[k_stop-250]
  let v_d = v(vramp)[k_stop-50]
  let v_line = v_d + (v_d - v_c)*50/200
  let q_stop = (v_end - v_line)*cap*1e15
  echo "charge_stop_fc = $&q_stop"

  * rst rises at 2626 ns, and the next trial's ramp starts two cycles later
  let residual = v(vramp)[2876]*1e3
  echo "reset_residual_mv = $&residual"
end
.endc

.end
