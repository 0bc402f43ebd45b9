.subckt trim_dac_bit vdd vss pg pc ramp_pc d en iout iramp units=1

* code inverters
xdbn db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xdbp db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xdtn dt db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xdtp dt db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip

* ramp half gating
xonp ramp_on_b dt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverters
xonq ramp_on_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverters
xonn ramp_on_b dt on_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xonm on_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xdmp ramp_dump_b db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverters
xdmq ramp_dump_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverters
xdmn ramp_dump_b db dump_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xdmm dump_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair

* output half
xou out_source pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={units} mult={units} $ unit, gm/ID 16 at 20 nA/um from the pfet_01v8 table
xoc out_cascode pc out_source vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={units} mult={units} $ unit cascode, gm/ID 17 from the pfet_01v8 table
xos iout db out_cascode vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.28 uA from the pfet_01v8_lvt table, 30 mV drop at 1.0 V out
xod vss dt out_cascode vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch

* ramp half
xru ramp_source pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={units} mult={units} $ unit, gm/ID 16 at 20 nA/um from the pfet_01v8 table
xrc ramp_cascode ramp_pc ramp_source vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={units} mult={units} $ unit cascode, gm/ID 17 from the pfet_01v8 table
xrs iramp ramp_on_b ramp_cascode vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xrd vss ramp_dump_b ramp_cascode vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
.ends trim_dac_bit

.subckt trim_dac vdd vss pg pc d0 d1 d2 d3 d4 d5 d6 d7 cal_en iout iramp

* enable inverters
xebn enb cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xebp enb cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xetn en enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled, drives eight bit gates
xetp en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled, drives eight bit gates

* ramp half cascode gate
* the ramp half's switches leak a few nA with cal_en low, so its cascodes are also cut by pulling their gates to vdd
xpcn ramp_pc en pc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no dc current
xpcp ramp_pc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no dc current

* fixed part, 115 units each half
xfou fixed_out_source pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=115 mult=115 $ unit, gm/ID 16 at 20 nA/um from the pfet_01v8 table
xfoc fixed_out_cascode pc fixed_out_source vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=115 mult=115 $ unit cascode, gm/ID 17 from the pfet_01v8 table
* held on so that both halves see the same switch in series
xfos iout vss fixed_out_cascode vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.15 uA from the pfet_01v8_lvt table
xfru fixed_ramp_source pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=115 mult=115 $ unit, gm/ID 16 at 20 nA/um from the pfet_01v8 table
xfrc fixed_ramp_cascode ramp_pc fixed_ramp_source vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=115 mult=115 $ unit cascode, gm/ID 17 from the pfet_01v8 table
xfrs iramp enb fixed_ramp_cascode vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.15 uA from the pfet_01v8_lvt table

* binary bits
xb0 vdd vss pg pc ramp_pc d0 en iout iramp trim_dac_bit units=1
xb1 vdd vss pg pc ramp_pc d1 en iout iramp trim_dac_bit units=2
xb2 vdd vss pg pc ramp_pc d2 en iout iramp trim_dac_bit units=4
xb3 vdd vss pg pc ramp_pc d3 en iout iramp trim_dac_bit units=8
xb4 vdd vss pg pc ramp_pc d4 en iout iramp trim_dac_bit units=16
xb5 vdd vss pg pc ramp_pc d5 en iout iramp trim_dac_bit units=32
xb6 vdd vss pg pc ramp_pc d6 en iout iramp trim_dac_bit units=64
xb7 vdd vss pg pc ramp_pc d7 en iout iramp trim_dac_bit units=128

* wire load: pg and pc cross both halves, about 60 fF each from routing, left to extraction
.ends trim_dac
