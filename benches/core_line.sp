core supply sweep
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/startup.spice
.include ../spice/currgen.spice
.include ../spice/core.spice

vdd vdd 0 {vdd}
xcore vdd vdd 0 pg pc iu core
* vgen's level, so the core alone is simulated
viu iu iuv 0
vload iuv 0 0.77

.control
set num_threads=1
dc vdd 1.62 1.98 0.02
let current = i(viu)
let nominal = current[9]
let line = (vecmax(current) - vecmin(current))/nominal/0.36*100
echo "line_pct_v = $&line"
.endc
.end
