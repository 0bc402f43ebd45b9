ramp charge and capacitance
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/trim_dac.spice
.include ../spice/ramp.spice

vdd vdd 0 {vdd}

* bias fixture, replaced by the core
xpgu pgn pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 m=200 mult=200
xpgc pg pc pgn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=200 mult=200
ipg pg 0 2u
xpcd pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8
ipc pc 0 80n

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

* oscillator mirror input
viout iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one ramp
vrst rst 0 pwl(0 {vdd} 250n {vdd} 252n 0 2500n 0 2502n {vdd})
vrun run 0 pwl(0 0 250n 0 252n {vdd} 2250n {vdd} 2252n 0)
viin iramp iin 0
xramp vdd 0 iin rst run vramp ramp

* comparator input load
xcomp vramp 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ stand-in, 20 fF

.control
set num_threads=1
tran 1n 2600n

meas tran t_start when v(run)=0.9 rise=1
meas tran t_stop when v(run)=0.9 fall=1
meas tran i_out avg i(viout) from=1000n to=2000n
let t_from = t_start + 20n
let t_to = t_stop - 20n
meas tran i_ramp avg i(viin) from=$&t_from to=$&t_to
let ratio = i_ramp/i_out
echo "iramp_ratio = $&ratio"

let t_after = t_stop + 150n
meas tran v_end find v(vramp) at=$&t_after
echo "vramp_end_v = $&v_end"

let v_top = v_end - 0.03
if v_top > 0.78
  let v_top = 0.78
end
meas tran t_low when v(vramp)=0.05 rise=1
meas tran t_top when v(vramp)=$&v_top rise=1
meas tran v_low find v(vramp) at=$&t_low
meas tran v_high find v(vramp) at=$&t_top
meas tran q_ramp integ i(viin) from=$&t_low to=$&t_top
let cap = q_ramp/(v_high - v_low)
let cap_ff = cap*1e15
echo "cap_per_volt_ff = $&cap_ff"

let t_a = t_start + 50n
let t_b = t_start + 250n
meas tran v_a find v(vramp) at=$&t_a
meas tran v_b find v(vramp) at=$&t_b
let t_before = t_start - 20n
meas tran v_before find v(vramp) at=$&t_before
let v_line = v_a - (v_b - v_a)*(t_a - t_start)/(t_b - t_a)
let q_start = (v_line - v_before)*cap*1e15
echo "charge_start_fc = $&q_start"

let t_c = t_stop - 250n
let t_d = t_stop - 50n
meas tran v_c find v(vramp) at=$&t_c
meas tran v_d find v(vramp) at=$&t_d
let v_line = v_d + (v_d - v_c)*(t_stop - t_d)/(t_d - t_c)
let q_stop = (v_end - v_line)*cap*1e15
echo "charge_stop_fc = $&q_stop"
.endc

.end
