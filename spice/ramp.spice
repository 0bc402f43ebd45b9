.subckt ramp vdd vss iin rst run vramp

* control inverters
xrbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xrbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xrtn rstp rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one small gate
xrtp rstp rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xubn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, edges near 0.1 ns
xubp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xutn runp runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, edges near 0.1 ns
xutp runp runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip

* run steering
* both switches are the same pfet, so iin sits at one gate drive above vss on either side and does not jump at the run edges
* regular vt keeps the run switch saturated with vramp past vref even at ff 85 C, so iin stays still and the dac's node takes none of the ramp's charge
xsr vramp runb iin vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 13 to 15 at 0.4 to 0.8 uA/um from the pfet_01v8 table, so iin sits near vth, 1.02 V at ff 1.62 V 85 C and 1.21 V at ss -20 C, below the 1.3 V where the dac starts to lose current
xsd vss runp iin vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the run switch

* reset
xrs vramp rstp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 ns on 5.6 pF at ss 1.62 V 85 C, so two cycles of reset leave under 0.1 mV; l=0.5 keeps leakage near 1e-13 A/um

* ramp capacitor
xc vramp vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=4 mult=4 $ 25 x 25 um effective, 2 fF/um^2, 1.25 pF each
.ends ramp
