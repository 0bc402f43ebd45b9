vgen reference voltage
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/startup.spice
.include ../spice/currgen.spice
.include ../spice/core.spice
.include ../spice/vgen.spice
.include ../spice/comp.spice

vdd vdd 0 {vdd}

* core
xcore vdd vdd 0 pg pc iu core


xvgen vdd 0 iu vref vgen

* comparator input load, enabled and not strobed
vinp inp 0 0.7
ven en 0 {vdd}
xcomp vdd 0 pg pc inp vref 0 en compout comp

.control
set num_threads=1
op
let vref_now = v(vref)
echo "vref_v = $&vref_now"

* each op opens a new plot, so the extremes are carried in control variables
set vref_max = 0
set vref_min = 10
foreach t -20 5 27 55 85
  option temp=$t
  op
  let v_now = v(vref)
  if v_now > $vref_max
    set vref_max = $&v_now
  end
  if v_now < $vref_min
    set vref_min = $&v_now
  end
  if $t = 27
    set vref_room = $&v_now
  end
end
let drift = 1e6*($vref_max - $vref_min)/$vref_room/105
echo "vref_drift_ppm_c = $&drift"
.endc

.end
