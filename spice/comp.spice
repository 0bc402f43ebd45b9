.subckt comp vdd vss pg pc inp inn clk en out

* control inverters
xen_n enable_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xen_p enable_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25, a 0.15 pfet leaks 57 nA/um at ff 85 C
xclk_n clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xclk_p clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25 for leakage

* strobe, clk and en
xstrobe_na strobe clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch tail and four precharge gates
xstrobe_nb strobe enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch tail and four precharge gates
xstrobe_pa strobe_mid clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, rise near the fall
xstrobe_pb strobe enable_b strobe_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, rise near the fall

* bias from pg, 100 nA
xbias_unit bias_mid pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10 $ ten units
xbias_cascode bias_drain pc bias_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10 $ unit cascodes
xbias_switch bias_n enable_b bias_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, drop under 10 mV at 100 nA
xbias_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22 at 0.1 uA/um, short so the tail gates charge in microseconds
xbias_off bias_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamps the tail off

* preamp
xtail tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20 $ 2 uA, weak inversion saturates near 0.1 V
xin_p pre_n inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 20 at 0.2 uA/um, 10 um2 for 1.5 mV pair sigma
xin_n pre_p inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 20 at 0.2 uA/um, 10 um2 for 1.5 mV pair sigma
* resistor loads recover from the ramp's overdrive in a few rc, where current loads would slew
xload_n1 vdd load_n1 vss sky130_fd_pr__res_high_po w=0.35 l=110 $ four of 110 kohm, 0.45 V drop sets a gain near 9
xload_n2 load_n1 load_n2 vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 0.16 % sigma per load
xload_n3 load_n2 load_n3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xload_n4 load_n3 pre_n vss sky130_fd_pr__res_high_po w=0.35 l=110
xload_p1 vdd load_p1 vss sky130_fd_pr__res_high_po w=0.35 l=110 $ four of 110 kohm, 0.45 V drop sets a gain near 9
xload_p2 load_p1 load_p2 vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 0.16 % sigma per load
xload_p3 load_p2 load_p3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xload_p4 load_p3 pre_p vss sky130_fd_pr__res_high_po w=0.35 l=110

* strongarm latch
xlatch_tail latch_tail strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
xlatch_in_set set_x pre_p latch_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, 3.4 mV pair sigma before the preamp gain
xlatch_in_reset reset_x pre_n latch_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, 3.4 mV pair sigma before the preamp gain
xlatch_n_set set_b reset_b set_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xlatch_n_reset reset_b set_b reset_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xlatch_p_set set_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xlatch_p_reset reset_b set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xcharge_set set_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
xcharge_reset reset_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
xcharge_set_x set_x strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
xcharge_reset_x reset_x strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge

* nand latch
* both latch outputs see the same gate load; any imbalance here is an offset of the strongarm
xq_na q set_b q_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, 2x
xq_nb q_m q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, 2x
xq_pa q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25 for leakage
xq_pb q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25 for leakage
xq_b_na q_b reset_b q_b_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, 2x
xq_b_nb q_b_m q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, 2x
xq_b_pa q_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25 for leakage
xq_b_pb q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25 for leakage

* output, low while disabled
xout_na out q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input and its wire
xout_nb out enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input and its wire
xout_pa out_mid enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, rise near the fall
xout_pb out q_b out_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, rise near the fall

.ends comp
