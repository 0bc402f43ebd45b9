comp bench: offset, supply current and decision delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/comp.spice
.param vdd=1.8
.option reltol=1e-4

vsupply vdd 0 {vdd}
vdut vdd vdd_dut 0

* bias fixture, replaced by the core
xpgu pgn pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 m=200 mult=200
xpgc pg pc pgn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=200 mult=200
ipg pg 0 2u
xpcd pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8
ipc pc 0 80n

* vref stand-in
vref ref 0 0.78
rref ref inn 10k
cref inn 0 1p

* staircase on inp, one level per strobe, stepping right after clk falls
vbase ramp_base 0 0.75
vstep ramp_step 0 8m
vlevel ramp_level 0 pwl(0 0 255n 0 257n 1 505n 1 507n 2 755n 2 757n 3 1005n 3 1007n 4
+ 1255n 4 1257n 5 1505n 5 1507n 6 1755n 6 1757n 7)
bramp ramp 0 v = v(ramp_base) + v(ramp_step)*v(ramp_level)
rramp ramp inp 10k
cramp inp 0 1p

* strobe: 125 ns of hold, then 125 ns high
vclk clock 0 pulse(0 {vdd} 125n 2n 2n 123n 250n)
vrun run 0 pwl(0 1 10u 1)
bclk clk 0 v = v(clock)*v(run)
ven en 0 pwl(0 {vdd} 1.2u {vdd})

xdut vdd_dut 0 pg pc inp inn clk en out comp

* logic input as load
xload_n sense out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_p sense out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
option noinit
let half = @vsupply[dc]/2
let pitch = 8m
let start = 0.75
let pass = 0

* three passes of 8 strobes, each at an eighth of the step before
while pass < 3
  alter @vbase[dc] = $&start
  alter @vstep[dc] = $&pitch
  tran 5n 1.999u
  meas tran flip_time when v(out)=$&half rise=1
  let strobe = 125n + 250n*floor((flip_time - 125n)/250n)
  meas tran flip_inp find v(inp) at=$&strobe
  meas tran flip_inn find v(inn) at=$&strobe
  let start = flip_inp - 7*pitch/8
  let pitch = pitch/8
  let pass = pass + 1
end
let offset = (flip_inp - flip_inn)*1000
echo offset_mv = $&offset

* 1 mV overdrive after a low decision, then disable
let below = flip_inp - pitch*4 - 10m
alter @vbase[dc] = $&below
alter @vstep[dc] = 11m
alter @vrun[pwl] = [ 0 1 560n 1 562n 0 ]
alter @ven[pwl] = [ 0 1.8 600n 1.8 602n 0 ]
tran 5n 2.5u
let settled = 0.9*@vsupply[dc]
meas tran delay trig v(clk) val=$&half rise=2 targ v(out) val=$&settled rise=1
meas tran iq avg i(vdut) from=330n to=370n
meas tran off avg i(vdut) from=2.3u to=2.5u
let comp_delay_ns = delay*1e9
let comp_iq_ua = iq*1e6
let comp_off_na = off*1e9
echo comp_delay_ns = $&comp_delay_ns
echo comp_iq_ua = $&comp_iq_ua
echo comp_off_na = $&comp_off_na
.endc

.end
