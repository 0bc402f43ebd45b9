.subckt vgen vdd vss iin vref

* reference diode
xd iin iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ gm/ID 5.9 at 2.9 uA/um from the nfet_01v8_lvt table, its zero-tc point

* output filter
* the resistor keeps comparator kicks on the capacitor rather than on the diode node
xr iin vref vss sky130_fd_pr__res_high_po w=0.35 l=6 $ about 7 kohm, carries no dc current
xc vref vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF at 2 fF/um^2, 0.14 us with the diode's 85 kohm
.ends vgen
