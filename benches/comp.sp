comp bench: offset, supply current and decision delay
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/startup.spice
.include ../spice/currgen.spice
.include ../spice/core.spice
.include ../spice/comp.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
vdut vdd vdd_dut 0

* core
xcore vdd vdd 0 pg pc iu core
viu iu 0 0.77

* vref stand-in
vref ref 0 0.78
rref ref inn 10k
cref inn 0 1p

* staircase on inp, one level per strobe, stepping right after clk falls
vbase ramp_base 0 0.744
vstep ramp_step 0 8m
vlevel ramp_level 0 pwl(0 0 255n 0 257n 1 505n 1 507n 2 755n 2 757n 3 1005n 3 1007n 4
+ 1255n 4 1257n 5 1505n 5 1507n 6 1755n 6 1757n 7 2005n 7 2007n 8 2255n 8 2257n 9
+ 2505n 9 2507n 10)
bramp ramp 0 v = v(ramp_base) + v(ramp_step)*v(ramp_level)
rramp ramp inp 10k
cramp inp 0 1p

* strobe: 125 ns of hold, then 125 ns high, gated by run
vclk clock 0 pulse(0 {vdd} 125n 2n 2n 123n 250n)
vrun run 0 pwl(0 1 10u 1)
bclk clk 0 v = v(clock)*v(run)
ven en 0 pwl(0 {vdd} 10u {vdd})

xdut vdd_dut 0 pg pc inp inn clk en out comp

* logic input as load
xload_n sense out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_p sense out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
option noinit
* tighter than the default, or decisions within 0.1 mV of threshold follow the time step
option reltol=1e-5
let high = @vsupply[dc]
let half = high/2
let levels = 11
let pitch = 8m
let start = 0.744
let pass = 0
let found = 1

* three staircases of 11 strobes, each an eighth as steep and starting just below the last
while pass < 3
  alter @vbase[dc] = $&start
  alter @vstep[dc] = $&pitch
  tran 5n 2.75u 0 2n
  linearize v(out) v(inp) v(inn)
  let first = levels
  let level = levels - 1
  while level >= 0
    if v(out)[45 + 50*level] > half
      let first = level
    end
    let level = level - 1
  end
  if first = 0
    let found = 0
  end
  if first = levels
    let found = 0
  end
  let flip_inp = start + first*pitch
  let flip_inn = v(inn)[24 + 50*first]
  if first < levels
    let flip_inp = v(inp)[24 + 50*first]
  end
  let start = flip_inp - pitch - pitch/8
  let pitch = pitch/8
  let pass = pass + 1
end
* a staircase that flips on its first strobe or never has not bracketed the offset
let offset = floor((flip_inp - flip_inn)*1e6 + 0.5)/1000
if found = 1
  echo offset_mv = $&offset
else
  echo Error: offset outside the staircase, last flip_inp $&flip_inp
end

* a low decision, then 1 mV of overdrive, then disabled with the strobe stopped
let below = flip_inp - 4*pitch - 10m
alter @vbase[dc] = $&below
alter @vstep[dc] = 11m
alter @vrun[pwl] = [ 0 1 560n 1 562n 0 ]
alter @ven[pwl] = [ 0 $&high 600n $&high 602n 0 ]
tran 5n 2.5u 0 2n
let settled = 0.9*high
meas tran delay trig v(clk) val=$&half rise=2 targ v(out) val=$&settled td=300n rise=1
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
