.subckt startup vdd vsu vss sense_a sense_b inj_a inj_b inj_out inj_bias
* loop sense, conducts only when both loops do
xsa sa_mid sense_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/16 copy of loop a, about 80 nA
xsb on sense_b sa_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unity copy of loop b in series
xsd1 on on on1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ three diodes lift on above 1.3 V
xsd2 on1 on1 on2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xsd1
xsd3 on2 on2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xsd1

* injection enable, st high until on rises
* the pull-up is hvt so it stays off with on 0.6 V below vsu at ff 85 C
xstp st on vsu vsu sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so the crowbar current while on rises stays small
xstn st on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xstp

* injection from vsu
xni1 vsu st inj_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a few uA while st is high
xni2 vsu st inj_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xni1
xni3 vsu st inj_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ out mirror pulls pg down with 2.5 times this
xni4 vsu st inj_bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ opens the nmos cascodes
.ends startup
