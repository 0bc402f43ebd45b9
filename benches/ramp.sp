ramp charge and capacitance
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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

* code 0x55
vd0 d0 0 {vdd}
vd1 d1 0 0
vd2 d2 0 {vdd}
vd3 d3 0 0
vd4 d4 0 {vdd}
vd5 d5 0 0
vd6 d6 0 {vdd}
vd7 d7 0 0
ven cal_en 0 {vdd}

xdac vdd 0 pg pc d0 d1 d2 d3 d4 d5 d6 d7 cal_en iout iramp trim_dac
cwpg pg 0 300f $ wire estimate of the level above, pg runs along the dac

* oscillator mirror input
viout iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one ramp
vrst rst 0 pwl(0 {vdd} 250n {vdd} 252n 0 2500n 0 2502n {vdd})
vrun run 0 pwl(0 0 250n 0 252n {vdd} 2250n {vdd} 2252n 0)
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
tran 1n 2600n
linearize

* sample index of a time: t/dt, run edges at 251 ns and 2251 ns
let dt = 1n
let k_start = 251
let k_stop = 2251

let v_end = v(vramp)[k_stop+150]
echo "vramp_end_v = $&v_end"

* the slow corner's larger capacitor ends the ramp below 0.78 V
let v_top = v_end - 0.03
if v_top > 0.78
  let v_top = 0.78
end
let span = k_stop - k_start + 1
let k_low = k_start + mean(v(vramp)[k_start,k_stop] lt 0.05)*span
let k_top = k_start + mean(v(vramp)[k_start,k_stop] lt v_top)*span
let q_ramp = mean(i(viin)[k_low,k_top])*(k_top - k_low)*dt

* only the ramp below vref sets the decisions, so the current ratio is taken there
let i_out = mean(i(viout)[1000,2000])
let i_ramp = mean(i(viin)[k_start+20,k_top])
let ratio = i_ramp/i_out
echo "iramp_ratio = $&ratio"

let cap = q_ramp/(v(vramp)[k_top] - v(vramp)[k_low])
let cap_ff = cap*1e15
echo "cap_per_volt_ff = $&cap_ff"
let mim_ff = -mean(i(vcap)[300,900])*1e-6*1e15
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
.endc

.end
