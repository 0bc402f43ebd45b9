comparator noise, preamp at the strobe with inputs at vref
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

* inputs at vref, enabled, clk low
vinp inp 0 dc 0.78 ac 1
vinn inn 0 0.78
vclk clk 0 0
ven en 0 {vdd}

xdut vdd 0 pg pc inp inn clk en out comp

.control
set num_threads=1
* instance paths inside xdut, as the schematic names them; characterise.py sets them from the netlist it runs
set pair = xin_p
set loads = ( xload_n1 xload_n2 xload_n3 xload_n4 xload_p1 xload_p2 xload_p3 xload_p4 )
* klu gives wrong .noise results
option sparse
* from 20 kHz, about one over the 52 us of a calibration, because slower noise holds still through one search and acts as offset
* to 10 GHz, over two decades above the preamp's pole of 20 to 30 MHz
let low_bound = 20k
noise v(xdut.pre_p, xdut.pre_n) vinp dec 50 $&low_bound 10g 1

* gain and noise bandwidth
* the bandwidth is taken from the input pair's channel noise, which sees the output pole alone
* the gain from vinp has a capacitive floor near 0.4 above 1 GHz, which would add to a bandwidth taken from it
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let preamp_gain = gain[0]
let channel = onoise.m.xdut.{$pair}.msky130_fd_pr__nfet_01v8.id^2
let points = length(frequency)
let area = 0
let index = 1
while index < points
  let area = area + (channel[index] + channel[index - 1])*(frequency[index] - frequency[index - 1])/2
  let index = index + 1
end
let noise_bandwidth_mhz = area/channel[0]/1e6

* input-referred noise and the poly loads' share of it
setplot noise2
let preamp_gain = noise1.preamp_gain
let noise_bandwidth_mhz = noise1.noise_bandwidth_mhz
let noise_uv = onoise_total/preamp_gain*1e6
let load_noise = 0
foreach load $loads
  let load_noise = load_noise + onoise_total_r.xdut.{$load}.rbody^2 + onoise_total_r.xdut.{$load}.rhead^2
end
let load_share_pct = load_noise/onoise_total^2*100
echo noise_uv = $&noise_uv
echo preamp_gain = $&preamp_gain
echo noise_bandwidth_mhz = $&noise_bandwidth_mhz
echo load_share_pct = $&load_share_pct
.endc

.end
