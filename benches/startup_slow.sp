core start-up from a 1 ms supply ramp
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/startup.spice
.include ../spice/currgen.spice
.include ../spice/core.spice
.include ../spice/vgen.spice
.include ../spice/trim_dac.spice
.include ../spice/comp.spice

* supplies ramp together over 1 ms, vsu apart so its current can be read
vdd vdd 0 pwl(0 0 1m {vdd})
vsu vsu 0 pwl(0 0 1m {vdd})
xcore vdd vsu 0 pg pc iu core
xvgen vdd 0 iu vref vgen

* loads the top level puts on pg and pc: the comparator's bias units and the wire along the dac
xcomp vdd 0 pg pc vcm vcm 0 high compout comp
vcm vcm 0 0.78
cwpc pc 0 150f

* dac held at the wait code 0x55 with cal_en high
vhigh high 0 pwl(0 0 1m {vdd})
xdac vdd 0 pg pc high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high iout iramp trim_dac
viout iout iload 0
xload iload iload 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
vramp iramp 0 0.5

.control
set num_threads=1
save i(viout) i(vsu)
tran 100n 1.021m 0 200n
meas tran iout avg i(viout) from=1.019m to=1.021m
meas tran isu avg i(vsu) from=1.019m to=1.021m
let iout_ua = iout*1e6
let inject = -isu*1e9
echo "iout_ua = $&iout_ua"
echo "inject_na = $&inject"
.endc
.end
