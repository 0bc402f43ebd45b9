vgen reference voltage
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vgen.spice

vdd vdd 0 {vdd}

* bias fixture, replaced by the core
xpgu pgn pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 m=200 mult=200
xpgc pg pc pgn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=200 mult=200
ipg pg 0 2u
xpcd pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8
ipc pc 0 80n

* untrimmed copy
xcu copy_source pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=200 mult=200
xcc iu pc copy_source vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=200 mult=200

xvgen vdd 0 iu vref vgen

* comparator input load
xcomp vref 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ stand-in, 20 fF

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
