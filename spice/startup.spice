* start-up: injects into both loops, the cascode bias and the output node until both loops conduct
.subckt startup vdd vsu vss sense_a sense_b inj_a inj_b inj_out inj_bias
* pull-up stack, a few nA once the loops run
xps1 vsu vsu st1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ three diodes keep the static current in the nA range at ff 85 C
xps2 st1 st1 st2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
xps3 st2 st2 st vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4

* both loops must conduct to pull st low
xns1 st sense_a sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ lvt, on hard at the loop's 0.45 V gate
xns2 sn sense_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* injection from vsu
xni1 vsu st inj_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ a few uA while st is high
xni2 vsu st inj_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xni3 vsu st inj_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ out mirror pulls pg down with 4x this
xni4 vsu st inj_bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ opens the nmos cascodes
.ends startup
