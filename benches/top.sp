thorncal calibration at power-up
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

* no background request
vrecal recal 0 0

xdut vdd 0 clk rst_n recal iout vref done busy thorncal

* oscillator mirror input on iout, second comparator input on vref
viout iout iload 0
xload iload iload 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xvrefload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bench copy of the ramp capacitor, charged by a 1 V/us ramp
vcap capcopy 0 pwl(0 0 1u 0 2u 1)
xcap capcopy 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=4 mult=4

.control
set num_threads=1
save i(viout) i(vdd) i(vcap) v(vref) v(done) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7)
* the clock edges are breakpoints, so a 20 ns step limit lengthens only the steps between them and halves the run time
tran 5n 74u 0 20n

* capacitor of the same run
meas tran icap avg i(vcap) from=1.2u to=1.8u
let cap = -icap*1e-6

* after done
meas tran tdone when v(done)=0.9 rise=1
let from = tdone + 1u
let to = tdone + 6u
meas tran iosc avg i(viout) from=$&from to=$&to
meas tran vrefavg avg v(vref) from=$&from to=$&to
meas tran isupply avg i(vdd) from=$&from to=$&to
meas tran level0 find v(xdut.d0) at=$&to
meas tran level1 find v(xdut.d1) at=$&to
meas tran level2 find v(xdut.d2) at=$&to
meas tran level3 find v(xdut.d3) at=$&to
meas tran level4 find v(xdut.d4) at=$&to
meas tran level5 find v(xdut.d5) at=$&to
meas tran level6 find v(xdut.d6) at=$&to
meas tran level7 find v(xdut.d7) at=$&to
let code = (level0 gt 0.9)*1 + (level1 gt 0.9)*2 + (level2 gt 0.9)*4 + (level3 gt 0.9)*8 + (level4 gt 0.9)*16 + (level5 gt 0.9)*32 + (level6 gt 0.9)*64 + (level7 gt 0.9)*128
let error = (iosc*16*125n/(cap*vrefavg) - 1)*100
let idd = -isupply*1e6
let cap_pf = cap*1e12
let iosc_ua = iosc*1e6
echo "cal_error_pct = $&error"
echo "idd_ua = $&idd"
echo "code = $&code"
echo "cap_pf = $&cap_pf"
echo "iout_ua = $&iosc_ua"
echo "vref_v = $&vrefavg"
.endc
.end
