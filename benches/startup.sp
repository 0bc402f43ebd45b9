core start-up and settling after a 10 us supply ramp
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/startup.spice
.include ../spice/currgen.spice
.include ../spice/core.spice
.include ../spice/vgen.spice
.include ../spice/trim_dac.spice
.include ../spice/comp.spice

* supplies ramp together, vsu apart so its current can be read
vdd vdd 0 pwl(0 0 10u {vdd})
vsu vsu 0 pwl(0 0 10u {vdd})
xcore vdd vsu 0 pg pc iu core
xvgen vdd 0 iu vref vgen

* loads the top level puts on pg and pc: the comparator's bias units (enabled, as while cal_en is high) and the wire along the dac
xcomp vdd 0 pg pc vcm vcm 0 high compout comp
vcm vcm 0 0.78
cwpc pc 0 150f

* dac held at the wait code 0x55 with cal_en high
vhigh high 0 pwl(0 0 10u {vdd})
xdac vdd 0 pg pc high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high iout iramp trim_dac
cwpg pg 0 300f $ wire estimate of the level above, pg runs along the dac
viout iout iload 0
xload iload iload 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
vramp iramp 0 0.5

.control
set num_threads=1
save i(viout) i(vsu) v(pg)
tran 20n 60u
meas tran ifinal avg i(viout) from=55u to=60u
meas tran iat30 find i(viout) at=30u
meas tran pgfinal avg v(pg) from=55u to=60u
meas tran isu avg i(vsu) from=55u to=60u
let settle = abs(iat30/ifinal - 1)*100
let inject = -isu*1e9
echo "settle_error_pct = $&settle"
echo "inject_na = $&inject"

* final output current, so a dead core fails, and its overshoot from power-up on
let iout_ua = ifinal*1e6
echo "iout_ua = $&iout_ua"
meas tran ipeak max i(viout) from=0 to=60u
let overshoot = (ipeak/ifinal - 1)*100
echo "overshoot_pct = $&overshoot"

* pg settling, band of 0.5 mV (about 1 % of the unit current)
let pgerror = abs(v(pg) - pgfinal)
meas tran pgsettle when pgerror=0.5m fall=last
let pgsettle_us = pgsettle*1e6 - 10
echo "pg_settle_us = $&pgsettle_us"
.endc
.end
