.subckt startup vdd vsu vss sense_a sense_b inj_a inj_b inj_out inj_bias
* loop sense: copies of both loops in series pull on up against a threshold sink, so on rises only when both loops conduct
* at lock the series pair can carry 140 to 480 nA (least at ff and -20 C, res high), and a dead loop leaves it at its leakage
xsa sa_mid sense_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half copy of loop a (xpa3)
xsb on sense_b sa_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ double copy of loop b (xpb3) in series, the weaker of the two at -20 C

* threshold current that a leaking sense pfet cannot supply: the pair leaks below 2 nA at 85 C with its gates 0.1 V below vdd
* it is mirrored from a pilot of five long pfets with their gates at vss, 60 to 185 nA from vdd
xthp1 thm1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pilot, five in series make one 100 um pfet
xthp2 thm2 vss thm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xthp1
xthp3 thm3 vss thm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xthp1
xthp4 thm4 vss thm3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xthp1
xthp5 thd vss thm4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xthp1
xthd thd thd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pilot diode
xths on thd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ threshold sink, 8 to 32 nA, at most 0.23 of the sense pair at lock; l=16, since at l=20 and w=0.42 the ss model fails at zero bias
xthh onh thd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xths, doubles the threshold while st is high
xthw on st onh vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch: once st falls the threshold halves, so on does not chatter

* a fast supply ramp couples on up through the sense pfets before the pilot runs; the capacitor holds it low so st rises with vsu
xcon on vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, against about 20 fF to vdd

* injection enable, st high until on rises
xstp st on vsu vsu sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so the crowbar current while on rises stays small; on sits within mV of vdd once the loops run
xstn st on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xstp

* injection from vsu
xni1 vsu st inj_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a few uA while st is high
xni2 vsu st inj_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xni1
xni3 vsu st inj_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ out mirror pulls pg down with 2.5 times this
xni4 vsu st inj_bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ opens the nmos cascodes
.ends startup
