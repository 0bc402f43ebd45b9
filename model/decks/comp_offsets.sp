comparator offsets, separate instances bisected together
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/startup.spice
.include ../../spice/currgen.spice
.include ../../spice/core.spice
.include ../../spice/comp.spice
.param vdd=1.8

vsupply vdd 0 {vdd}

* core
xcore vdd vdd 0 pg pc iu core
viu iu 0 0.77

* vref stand-in
vref ref 0 0.78

* 125 ns of hold, then 125 ns of strobe
vclk clk 0 pulse(0 {vdd} 125n 2n 2n 123n 250n)
ven en 0 {vdd}

* comparator with the comp bench's source networks
* every instance has its own inn network, because the kickback of all strobes would add up on a shared one
.subckt unit vdd pg pc ref drive clk en out
rinp drive inp 10k
cinp inp 0 1p
rinn ref inn 10k
cinn inn 0 1p
xdut vdd 0 pg pc inp inn clk en out comp
.ends unit

* instances, each with its own mismatch draw
vinp1 drive1 0 0.78
xunit1 vdd pg pc ref drive1 clk en out1 unit
vinp2 drive2 0 0.78
xunit2 vdd pg pc ref drive2 clk en out2 unit
vinp3 drive3 0 0.78
xunit3 vdd pg pc ref drive3 clk en out3 unit
vinp4 drive4 0 0.78
xunit4 vdd pg pc ref drive4 clk en out4 unit
vinp5 drive5 0 0.78
xunit5 vdd pg pc ref drive5 clk en out5 unit
vinp6 drive6 0 0.78
xunit6 vdd pg pc ref drive6 clk en out6 unit
vinp7 drive7 0 0.78
xunit7 vdd pg pc ref drive7 clk en out7 unit
vinp8 drive8 0 0.78
xunit8 vdd pg pc ref drive8 clk en out8 unit

.control
set num_threads=1
option noinit
* tighter than the default, or decisions within 0.1 mV of threshold follow the time step
option reltol=1e-5
let instances = 8
let steps = 14
let span = 100m
let vref = 0.78
let high = 0.9*@vsupply[dc]
let low = 0.1*@vsupply[dc]
let lower = vector(instances)*0 - span
let upper = vector(instances)*0 + span
let above = vector(instances)*0
let below = vector(instances)*0
let undecided = 0
let stalled = 0

* bisection
* one transient, stopped 5 ns after each clk fall to read every decision and move every inp, where the bench steps its staircase
* a fresh operating point for each strobe took longer than the strobe itself
* ngspice reports the first stop as too many iterations, a message left from gmin stepping, and the run goes on unchanged
let step = 0
let stop_time = 255n
let end_time = steps*250n + 20n
stop when time > $&stop_time
tran 5n $&end_time 0 2n
while step < steps
  let last = length(time) - 1
  if time[last] < stop_time
    echo Error: the transient ended before strobe $&step was read
    let stalled = 1
    break
  end
  let index = 1
  while index <= instances
    set unit = "$&index"
    let decision = v(out{$unit})[last]
    let trial = (lower[index - 1] + upper[index - 1])/2
    if decision > high
      let upper[index - 1] = trial
      let above[index - 1] = 1
    else
      if decision < low
        let lower[index - 1] = trial
        let below[index - 1] = 1
      else
        let undecided = undecided + 1
      end
    end
    let trial = vref + (lower[index - 1] + upper[index - 1])/2
    alter @vinp{$unit}[dc] = $&trial
    let index = index + 1
  end
  let step = step + 1
  let stop_time = stop_time + 250n
  delete all
  if step < steps
    stop when time > $&stop_time
    resume
  end
end

* figures
* an instance that decided only one way never flipped inside the span, so it gets an error and no value
let failed = stalled + undecided
let offsets = vector(instances)*0
let index = 1
while index <= instances
  set unit = "$&index"
  let offset = floor((lower[index - 1] + upper[index - 1])/2*1e7 + 0.5)/1e4
  let offsets[index - 1] = offset
  if above[index - 1]*below[index - 1] = 0
    echo Error: comparator $unit did not flip within +-$&span V
    let failed = failed + 1
  end
  let index = index + 1
end
if undecided > 0
  echo Error: $&undecided decisions ended between the rails
end
if failed = 0
  let index = 1
  while index <= instances
    set unit = "$&index"
    let offset = offsets[index - 1]
    echo offset_mv_{$unit} = $&offset
    let index = index + 1
  end
  let offset_mean = mean(offsets)
  let offset_sigma = sqrt(mean((offsets - offset_mean)^2)*instances/(instances - 1))
  echo offset_mean_mv = $&offset_mean
  echo offset_sigma_mv = $&offset_sigma
end
.endc

.end
