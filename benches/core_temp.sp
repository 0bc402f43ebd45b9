core temperature sweep
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/startup.spice
.include ../spice/currgen.spice
.include ../spice/core.spice
.include ../spice/vgen.spice

vdd vdd 0 {vdd}
xcore vdd vdd 0 pg pc iu core
viu iu iuv 0
xvgen vdd 0 iuv vref vgen

.control
set num_threads=1
dc temp -20 85 5
let current = i(viu)
let ratio = i(viu)/v(vref)

* box drift over the full range
let drift = (vecmax(current) - vecmin(current))/mean(current)/105*1e6
let ratio_drift = (vecmax(ratio) - vecmin(ratio))/mean(ratio)/105*1e6
echo "drift_ppm_c = $&drift"
echo "ratio_drift_ppm_c = $&ratio_drift"
.endc
.end
