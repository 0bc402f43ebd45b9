supply charge of one background search
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/startup.spice
.include ../../spice/currgen.spice
.include ../../spice/core.spice
.include ../../spice/trim_dac.spice
.include ../../spice/vgen.spice
.include ../../spice/ramp.spice
.include ../../spice/comp.spice

* code of the power-up search at this corner, and the wake phase in cycles
.param code=85
.param wake_cycles=16
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b7={floor(code/128)-2*floor(code/256)}

* timing
.param cycle=125n
.param edge=3n
.param t_on=4u
.param t_bit={t_on + wake_cycles*cycle}
.param t_end={t_bit + 20*cycle}
.param t_stop={t_end + 3u}
.csparam t_stop={t_stop}

vsupply vdd 0 {vdd}

* blocks as in the top level
xcore vdd vdd 0 pg pc iu core
xdac vdd 0 pg pc d0 d1 d2 d3 d4 d5 d6 d7 d0 d1 d2 d3 d4 d5 d6 d7 cal_en iout iramp trim_dac
xvgen vdd 0 iu vref vgen
xramp vdd 0 iramp rst run vramp ramp
xcomp vdd 0 pg pc vramp vref comp_clk cal_en comp_out comp

* both halves at the power-up code
vd0 d0 0 {vdd*b0}
vd1 d1 0 {vdd*b1}
vd2 d2 0 {vdd*b2}
vd3 d3 0 {vdd*b3}
vd4 d4 0 {vdd*b4}
vd5 d5 0 {vdd*b5}
vd6 d6 0 {vdd*b6}
vd7 d7 0 {vdd*b7}

* idle, wake phase with the ramp in reset, one bit (reset 2, ramp 16, hold 1, compare 1), release
vcal_en cal_en 0 pwl(0 0 {t_on} 0 {t_on+edge} {vdd} {t_end} {vdd} {t_end+edge} 0)
vrst rst 0 pwl(0 {vdd} {t_bit+2*cycle} {vdd} {t_bit+2*cycle+edge} 0 {t_end} 0 {t_end+edge} {vdd})
vrun run 0 pwl(0 0 {t_bit+2*cycle} 0 {t_bit+2*cycle+edge} {vdd} {t_bit+18*cycle} {vdd} {t_bit+18*cycle+edge} 0)
vcomp_clk comp_clk 0 pwl(0 0 {t_bit+19*cycle} 0 {t_bit+19*cycle+edge} {vdd} {t_end} {vdd} {t_end+edge} 0)

* oscillator mirror input on iout, second comparator input on vref, as in the top bench
viout iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xvrefload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(vsupply) v(cal_en) v(rst) v(run) v(comp_clk) v(vramp) v(vref)
tran 1n $&t_stop

* phase edges from the control sources themselves
meas tran t_rise when v(cal_en)=0.8 rise=1
meas tran t_ramp when v(run)=0.8 rise=1
meas tran t_strobe when v(comp_clk)=0.8 rise=1
meas tran t_fall when v(cal_en)=0.8 fall=1
let t_bit = t_ramp - 2*125n
let wake_ns = (t_bit - t_rise)*1e9
let bit_ns = (t_fall - t_bit)*1e9
let tail_ns = (t_stop - t_fall)*1e9
echo "wake_ns = $&wake_ns"
echo "bit_ns = $&bit_ns"
echo "tail_ns = $&tail_ns"

* mean supply current of each phase, idle over the 2 us before cal_en rises
let from = t_rise - 2u
meas tran idle avg i(vsupply) from=$&from to=$&t_rise
meas tran wake avg i(vsupply) from=$&t_rise to=$&t_bit
meas tran bit avg i(vsupply) from=$&t_bit to=$&t_fall
let i_idle_ua = -idle*1e6
let i_wake_ua = -wake*1e6
let i_bit_ua = -bit*1e6
echo "i_idle_ua = $&i_idle_ua"
echo "i_wake_ua = $&i_wake_ua"
echo "i_bit_ua = $&i_bit_ua"

* charge above idle from cal_en falling to the end, the release and the recovery after it
meas tran tail integ i(vsupply) from=$&t_fall to=$&t_stop
let q_release_fc = (-tail + idle*(t_stop - t_fall))*1e15
echo "q_release_fc = $&q_release_fc"

* the ramp at the strobe, against vref, shows that the code is the corner's own
meas tran vramp_strobe find v(vramp) at=$&t_strobe
meas tran vref_strobe find v(vref) at=$&t_strobe
let ramp_over_mv = (vramp_strobe - vref_strobe)*1e3
echo "ramp_over_mv = $&ramp_over_mv"
.endc
.end
