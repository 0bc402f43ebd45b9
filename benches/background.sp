thorncal power-up calibration, then one background search
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/startup.spice
.include ../spice/currgen.spice
.include ../spice/core.spice
.include ../spice/trim_dac.spice
.include ../spice/vgen.spice
.include ../spice/ramp.spice
.include ../spice/comp.spice
.include ../spice/thorncal.spice

* supply ramp, then reset release
vdd vdd 0 pwl(0 0 10u {vdd})
vrstn rstn_src 0 pwl(0 0 12u 0 12.002u {vdd})
rrstn rstn_src rst_n 1k

* 8 MHz crystal clock through its source impedance
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclk clk_src clk 1k

* request about 3 us after done, lowered once busy has risen
vrecal recal_src 0 pwl(0 0 69u 0 69.002u {vdd} 71u {vdd} 71.002u 0)
rrecal recal_src recal 1k

xdut vdd 0 clk rst_n recal iout vref done busy thorncal

* oscillator mirror input on iout, second comparator input on vref
viout iout iload 0
xload iload iload 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xvrefload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(viout) i(vdd) v(vref) v(done) v(busy) v(recal) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7)
tran 5n 95u

meas tran tdone when v(done)=0.9 rise=1
meas tran trequest when v(recal)=0.9 rise=1
meas tran tbusy when v(busy)=0.9 rise=1 td=$&trequest
meas tran tfree when v(busy)=0.9 fall=1 td=$&tbusy

* code after the power-up search, just before the request, and after busy falls
let held_from = tdone + 1u
let held_to = trequest
let after = tfree + 500n
meas tran level0 find v(xdut.d0) at=$&held_to
meas tran level1 find v(xdut.d1) at=$&held_to
meas tran level2 find v(xdut.d2) at=$&held_to
meas tran level3 find v(xdut.d3) at=$&held_to
meas tran level4 find v(xdut.d4) at=$&held_to
meas tran level5 find v(xdut.d5) at=$&held_to
meas tran level6 find v(xdut.d6) at=$&held_to
meas tran level7 find v(xdut.d7) at=$&held_to
let code = (level0 gt 0.9)*1 + (level1 gt 0.9)*2 + (level2 gt 0.9)*4 + (level3 gt 0.9)*8 + (level4 gt 0.9)*16 + (level5 gt 0.9)*32 + (level6 gt 0.9)*64 + (level7 gt 0.9)*128
meas tran level0 find v(xdut.d0) at=$&after
meas tran level1 find v(xdut.d1) at=$&after
meas tran level2 find v(xdut.d2) at=$&after
meas tran level3 find v(xdut.d3) at=$&after
meas tran level4 find v(xdut.d4) at=$&after
meas tran level5 find v(xdut.d5) at=$&after
meas tran level6 find v(xdut.d6) at=$&after
meas tran level7 find v(xdut.d7) at=$&after
let code_after = (level0 gt 0.9)*1 + (level1 gt 0.9)*2 + (level2 gt 0.9)*4 + (level3 gt 0.9)*8 + (level4 gt 0.9)*16 + (level5 gt 0.9)*32 + (level6 gt 0.9)*64 + (level7 gt 0.9)*128
let code_step = abs(code_after - code)

* held values, then the search up to the edge that moves the code, two cycles before busy falls
meas tran iheld avg i(viout) from=$&held_from to=$&held_to
meas tran vheld avg v(vref) from=$&held_from to=$&held_to
let search_to = tfree - 300n
meas tran imax max i(viout) from=$&trequest to=$&search_to
meas tran imin min i(viout) from=$&trequest to=$&search_to
meas tran vmax max v(vref) from=$&trequest to=$&search_to
meas tran vmin min v(vref) from=$&trequest to=$&search_to
let iout_up = (imax/iheld - 1)*100
let iout_down = (imin/iheld - 1)*100
let vref_up = (vmax/vheld - 1)*100
let vref_down = (vmin/vheld - 1)*100
let iout_dev = (abs(iout_up) gt abs(iout_down))*abs(iout_up) + (abs(iout_up) le abs(iout_down))*abs(iout_down)
let vref_dev = (abs(vref_up) gt abs(vref_down))*abs(vref_up) + (abs(vref_up) le abs(vref_down))*abs(vref_down)

* an oscillator's time error over the search, the integral of iout/iout_held - vref/vref_held
let drift = i(viout)/iheld - v(vref)/vheld
meas tran gathered integ drift from=$&trequest to=$&search_to
let gathered_ns = gathered*1e9

* the code's own step, and the supply during the search
let step_from = tfree + 1u
let step_to = tfree + 3u
meas tran inew avg i(viout) from=$&step_from to=$&step_to
let iout_step = (inew/iheld - 1)*100
meas tran isearch avg i(vdd) from=$&tbusy to=$&tfree
meas tran iidle avg i(vdd) from=$&held_from to=$&held_to
let idd_search = -isearch*1e6
let idd_held = -iidle*1e6
let request_us = (tfree - trequest)*1e6

echo "code = $&code"
echo "code_after = $&code_after"
echo "code_step_lsb = $&code_step"
echo "iout_dev_pct = $&iout_dev"
echo "iout_up_pct = $&iout_up"
echo "iout_down_pct = $&iout_down"
echo "vref_dev_pct = $&vref_dev"
echo "vref_up_pct = $&vref_up"
echo "vref_down_pct = $&vref_down"
echo "time_error_ns = $&gathered_ns"
echo "iout_step_pct = $&iout_step"
echo "idd_held_ua = $&idd_held"
echo "idd_search_ua = $&idd_search"
echo "busy_after_request_us = $&request_us"
.endc
.end
