.subckt trim_dac vdd vss pg pc d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 r4 r5 r6 r7 cal_en iout iramp

* enable inverters
xenbn enb cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xenbp enb cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xentn en enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled, drives 16 gates
xentp en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled, drives 16 gates

* with cal_en low every bit of the ramp half conducts into the dump, so pg and pc see the same load whether a
* search runs or not

* fixed part, 115 units in the output half and 116.5 in the ramp half
* the extra 1.5 units offset the parasitic on vramp, about one step, and half a step of quantisation, which centres the error
xfou fixed_out_source pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=115 mult=115 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xfoc fixed_out_cascode out_pc fixed_out_source vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=115 mult=115 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
* held on so that both halves have the same switch in series
xfos iout vss fixed_out_cascode vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.15 uA from the pfet_01v8_lvt table
xfru fixed_ramp_source pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=116 mult=116 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xfrc fixed_ramp_cascode pc fixed_ramp_source vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=116 mult=116 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
* half unit, two units in series
xfrh half_mid pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xfrt fixed_ramp_source pg half_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
* the fixed part feeds iramp between searches too, and the ramp sinks it, so iramp never starts from zero current
xfrs iramp vss fixed_ramp_cascode vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.15 uA from the pfet_01v8_lvt table

* bit 0, 1 unit each half
xd0bn d0_b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd0bp d0_b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xd0tn d0_t d0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd0tp d0_t d0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr0bn r0_b r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr0bp r0_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr0tn r0_t r0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr0tp r0_t r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xon0p ramp_on_b0 r0_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon0q ramp_on_b0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon0n ramp_on_b0 r0_t on_mid0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xon0m on_mid0 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xdm0p ramp_dump_b0 ramp_on_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xdm0n ramp_dump_b0 ramp_on_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xou0 out_source0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xoc0 out_cascode0 out_pc out_source0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xos0 iout d0_b out_cascode0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.28 uA from the pfet_01v8_lvt table, 30 mV drop at 1.0 V out
xod0 vss d0_t out_cascode0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xru0 ramp_source0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xrc0 ramp_cascode0 pc ramp_source0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xrs0 iramp ramp_on_b0 ramp_cascode0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xrd0 dump ramp_dump_b0 ramp_cascode0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch

* bit 1, 2 units each half
xd1bn d1_b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd1bp d1_b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xd1tn d1_t d1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd1tp d1_t d1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr1bn r1_b r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr1bp r1_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr1tn r1_t r1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr1tp r1_t r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xon1p ramp_on_b1 r1_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon1q ramp_on_b1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon1n ramp_on_b1 r1_t on_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xon1m on_mid1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xdm1p ramp_dump_b1 ramp_on_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xdm1n ramp_dump_b1 ramp_on_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xou1 out_source1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xoc1 out_cascode1 out_pc out_source1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xos1 iout d1_b out_cascode1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.28 uA from the pfet_01v8_lvt table, 30 mV drop at 1.0 V out
xod1 vss d1_t out_cascode1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xru1 ramp_source1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xrc1 ramp_cascode1 pc ramp_source1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xrs1 iramp ramp_on_b1 ramp_cascode1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xrd1 dump ramp_dump_b1 ramp_cascode1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch

* bit 2, 4 units each half
xd2bn d2_b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd2bp d2_b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xd2tn d2_t d2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd2tp d2_t d2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr2bn r2_b r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr2bp r2_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr2tn r2_t r2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr2tp r2_t r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xon2p ramp_on_b2 r2_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon2q ramp_on_b2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon2n ramp_on_b2 r2_t on_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xon2m on_mid2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xdm2p ramp_dump_b2 ramp_on_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xdm2n ramp_dump_b2 ramp_on_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xou2 out_source2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xoc2 out_cascode2 out_pc out_source2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xos2 iout d2_b out_cascode2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.28 uA from the pfet_01v8_lvt table, 30 mV drop at 1.0 V out
xod2 vss d2_t out_cascode2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xru2 ramp_source2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xrc2 ramp_cascode2 pc ramp_source2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xrs2 iramp ramp_on_b2 ramp_cascode2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xrd2 dump ramp_dump_b2 ramp_cascode2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch

* bit 3, 8 units each half
xd3bn d3_b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd3bp d3_b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xd3tn d3_t d3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd3tp d3_t d3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr3bn r3_b r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr3bp r3_b r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr3tn r3_t r3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr3tp r3_t r3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xon3p ramp_on_b3 r3_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon3q ramp_on_b3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon3n ramp_on_b3 r3_t on_mid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xon3m on_mid3 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xdm3p ramp_dump_b3 ramp_on_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xdm3n ramp_dump_b3 ramp_on_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xou3 out_source3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xoc3 out_cascode3 out_pc out_source3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xos3 iout d3_b out_cascode3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.28 uA from the pfet_01v8_lvt table, 30 mV drop at 1.0 V out
xod3 vss d3_t out_cascode3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xru3 ramp_source3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xrc3 ramp_cascode3 pc ramp_source3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xrs3 iramp ramp_on_b3 ramp_cascode3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xrd3 dump ramp_dump_b3 ramp_cascode3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch

* bit 4, 16 units each half
xd4bn d4_b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd4bp d4_b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xd4tn d4_t d4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd4tp d4_t d4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr4bn r4_b r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr4bp r4_b r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr4tn r4_t r4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr4tp r4_t r4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xon4p ramp_on_b4 r4_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon4q ramp_on_b4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon4n ramp_on_b4 r4_t on_mid4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xon4m on_mid4 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xdm4p ramp_dump_b4 ramp_on_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xdm4n ramp_dump_b4 ramp_on_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xou4 out_source4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xoc4 out_cascode4 out_pc out_source4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xos4 iout d4_b out_cascode4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.28 uA from the pfet_01v8_lvt table, 30 mV drop at 1.0 V out
xod4 vss d4_t out_cascode4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xru4 ramp_source4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xrc4 ramp_cascode4 pc ramp_source4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xrs4 iramp ramp_on_b4 ramp_cascode4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xrd4 dump ramp_dump_b4 ramp_cascode4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch

* bit 5, 32 units each half
xd5bn d5_b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd5bp d5_b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xd5tn d5_t d5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd5tp d5_t d5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr5bn r5_b r5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr5bp r5_b r5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr5tn r5_t r5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr5tp r5_t r5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xon5p ramp_on_b5 r5_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon5q ramp_on_b5 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon5n ramp_on_b5 r5_t on_mid5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xon5m on_mid5 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xdm5p ramp_dump_b5 ramp_on_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xdm5n ramp_dump_b5 ramp_on_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xou5 out_source5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xoc5 out_cascode5 out_pc out_source5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xos5 iout d5_b out_cascode5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.28 uA from the pfet_01v8_lvt table, 30 mV drop at 1.0 V out
xod5 vss d5_t out_cascode5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xru5 ramp_source5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xrc5 ramp_cascode5 pc ramp_source5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xrs5 iramp ramp_on_b5 ramp_cascode5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xrd5 dump ramp_dump_b5 ramp_cascode5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch

* bit 6, 64 units each half
xd6bn d6_b d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd6bp d6_b d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xd6tn d6_t d6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd6tp d6_t d6_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr6bn r6_b r6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr6bp r6_b r6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr6tn r6_t r6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr6tp r6_t r6_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xon6p ramp_on_b6 r6_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon6q ramp_on_b6 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon6n ramp_on_b6 r6_t on_mid6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xon6m on_mid6 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xdm6p ramp_dump_b6 ramp_on_b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xdm6n ramp_dump_b6 ramp_on_b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xou6 out_source6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xoc6 out_cascode6 out_pc out_source6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xos6 iout d6_b out_cascode6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.28 uA from the pfet_01v8_lvt table, 30 mV drop at 1.0 V out
xod6 vss d6_t out_cascode6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xru6 ramp_source6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xrc6 ramp_cascode6 pc ramp_source6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xrs6 iramp ramp_on_b6 ramp_cascode6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xrd6 dump ramp_dump_b6 ramp_cascode6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch

* bit 7, 128 units each half
xd7bn d7_b d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd7bp d7_b d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xd7tn d7_t d7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xd7tp d7_t d7_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr7bn r7_b r7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr7bp r7_b r7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xr7tn r7_t r7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xr7tp r7_t r7_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xon7p ramp_on_b7 r7_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon7q ramp_on_b7 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xon7n ramp_on_b7 r7_t on_mid7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xon7m on_mid7 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xdm7p ramp_dump_b7 ramp_on_b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pfet
xdm7n ramp_dump_b7 ramp_on_b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xou7 out_source7 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xoc7 out_cascode7 out_pc out_source7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=128 mult=128 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xos7 iout d7_b out_cascode7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 1.28 uA from the pfet_01v8_lvt table, 30 mV drop at 1.0 V out
xod7 vss d7_t out_cascode7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xru7 ramp_source7 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128 $ unit, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xrc7 ramp_cascode7 pc ramp_source7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=128 mult=128 $ gm/ID 17 at 20 nA/um from the pfet_01v8 table
xrs7 iramp ramp_on_b7 ramp_cascode7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch
xrd7 dump ramp_dump_b7 ramp_cascode7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output switch

* dump of the ramp half
* the same pfet as the ramp's steering switches holds the dump at iramp's level, so a unit that changes side
* leaves its cascode's drain still and puts no charge on pc
xdump vss vss dump vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 to 0.9 uA/um as the ramp's switches

* cascode gate of the output half
* pc carries the ramp half's and the comparator's kicks, so the output half's cascodes take it through 400 kohm
* and their own 1.5 pF of gate, about 0.6 us, which keeps a search's edges off iout
xfilter1 pc filter1 vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 102 kohm, carries no dc current
xfilter2 filter1 filter2 vss sky130_fd_pr__res_high_po w=0.35 l=110
xfilter3 filter2 filter3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xfilter4 filter3 out_pc vss sky130_fd_pr__res_high_po w=0.35 l=110

.ends trim_dac
