.subckt thorncal vdd vss clk rst_n recal iout vref done busy
xcore vdd vdd vss pg pc iu core $ vsu tied to vdd
xdac vdd vss pg pc d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 r4 r5 r6 r7 cal_en iout iramp trim_dac
xvgen vdd vss iu vref vgen
xramp vdd vss iramp rst run vramp ramp
xcomp vdd vss pg pc vramp vref comp_clk cal_en comp_out comp

* pin buffers into the logic
xclk1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum inverter, drives one gate
xclk1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter, drives one gate
xclk2n clkl clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum inverter, drives one gate
xclk2p clkl clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter, drives one gate
xrst1n rstb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum inverter, drives one gate
xrst1p rstb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter, drives one gate
xrst2n rstl rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum inverter, drives one gate
xrst2p rstl rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter, drives one gate
xrecal1n recalb recal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum inverter, drives one gate
xrecal1p recalb recal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter, drives one gate
xrecal2n recall recalb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum inverter, drives one gate
xrecal2p recall recalb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter, drives one gate

* calibration logic
abridge_in [recall comp_out rstl clkl] [recal_d comp_out_d rst_n_d clk_d] bridge_in
acal [recal_d comp_out_d rst_n_d clk_d]
+ [busy_d done_d cal_en_d comp_clk_d run_d rst_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] cal_logic
abridge_out [busy_d done_d cal_en_d comp_clk_d run_d rst_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [busy_g done_g cal_en comp_clk run rst r7 r6 r5 r4 r3 r2 r1 r0 d7 d6 d5 d4 d3 d2 d1 d0] bridge_out
.model bridge_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-10 fall_delay=1e-10
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9
.model cal_logic d_cosim simulation="$ROOT/build/rtl/thorncal_cal_cosim.so"

* done and busy pin buffers
xdone1n doneb done_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum inverter, drives one gate
xdone1p doneb done_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter, drives one gate
xdone2n done doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum inverter, drives one gate
xdone2p done doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter, drives one gate
xbusy1n busyb busy_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum inverter, drives one gate
xbusy1p busyb busy_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter, drives one gate
xbusy2n busy busyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum inverter, drives one gate
xbusy2p busy busyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter, drives one gate

* wire estimates
cwvramp vramp vss 10f $ vramp runs from the ramp to the comparator
cwvref vref vss 20f $ vref runs to both comparator inputs
cwpg pg vss 300f $ pg runs along the dac
cwpc pc vss 150f $ pc runs along the dac beside pg
cwiramp iramp vss 15f $ iramp runs from the dac to the ramp
cwiu iu vss 10f $ iu runs from the core to vgen
.ends thorncal
