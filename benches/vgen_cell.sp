vgen alone on the untrimmed current
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vgen.spice

vdd vdd 0 {vdd}

* iu, the core's untrimmed copy
iiu 0 iin 1.9u
xvgen vdd 0 iin vref vgen

.control
set num_threads=1
op
let vref_now = v(vref)
echo "vref_v = $&vref_now"
.endc
.end
