.subckt vgen vdd vss iin vref

* reference diode
xd iin iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ gm/ID 5.9 at 2.9 uA/um from the nfet_01v8_lvt table, its zero-tc point

* output filter
* the resistor keeps comparator kicks on the capacitor rather than on the diode node
xr iin vref vss sky130_fd_pr__res_high_po w=0.35 l=6 $ about 7 kohm, carries no dc current
* the comparator's input pair kicks vref at its enable and whenever vramp passes vref, so 10 pF holds those
* kicks under 0.1 % at every corner
xc vref vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=8 mult=8 $ eight plates as the ramp's, 10 pF, 0.85 us with the diode's 85 kohm
.ends vgen
