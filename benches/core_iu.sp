core output current into a fixed level
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/startup.spice
.include ../spice/currgen.spice
.include ../spice/core.spice

vdd vdd 0 {vdd}
xcore vdd vdd 0 pg pc iu core
viu iu 0 0.77

.control
set num_threads=1
op
let iu = i(viu)*1e6
echo "iu_ua = $&iu"
.endc
.end
