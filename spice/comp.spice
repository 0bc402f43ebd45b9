.subckt comp vdd vss pg pc inp inn clk en out

* control inverters
xen_n enable_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xen_p enable_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25, a 0.15 um pfet leaks 57 nA/um at ff 85 C
xclk_n clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xclk_p clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25 for leakage

* strobe, clk and en
xstrobe_na strobe clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch tail and four precharge gates
xstrobe_nb strobe enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch tail and four precharge gates
xstrobe_pa strobe_mid clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair at 4x, rise near the fall
xstrobe_pb strobe enable_b strobe_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair at 4x, rise near the fall

* bias from pg, 100 nA
xbias_unit bias_mid pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=9 mult=9 $ nine units, switched
xbias_cascode bias_drain pc bias_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=9 mult=9 $ unit cascodes
xbias_switch bias_n enable_b bias_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, drop under 10 mV at 100 nA
* while disabled the bias units conduct into vss, so the comparator's enable leaves pg and pc still
xbias_dump vss en bias_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the switch
* one unit always flows, so the tail idles at a tenth and its node moves 0.1 V rather than 0.4 V at the enable,
* which keeps the input pair's kick on vref small
xtrickle_unit trickle_mid pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tenth unit
xtrickle_cascode bias_n pc trickle_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xbias_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 21 at 0.1 uA/um, short so the tail gates charge within 2 us

* preamp
xtail tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20 $ 2 uA, gm/ID 21 saturates near 0.1 V
xin_p drain_n inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 19 at 0.25 uA/um, 8 um2 for 1.7 mV pair sigma at 28 fF on inp
xin_n drain_p inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 19 at 0.25 uA/um, 8 um2 for 1.7 mV pair sigma at 28 fF on inp
* cascodes gated from vdd hold the input drains still, which takes the miller part off the inp load
xcascode_n pre_n vdd drain_n vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 16 at 1 uA/um, holds the drain near 1.0 V
xcascode_p pre_p vdd drain_p vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 16 at 1 uA/um, holds the drain near 1.0 V
* resistor loads recover from the ramp's overdrive in a few rc, where current loads would slew
xload_n1 vdd load_n1 vss sky130_fd_pr__res_high_po w=0.35 l=110 $ four of 110 kohm, 0.45 V drop sets a gain near 8
xload_n2 load_n1 load_n2 vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 0.16 % sigma per load
xload_n3 load_n2 load_n3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xload_n4 load_n3 pre_n vss sky130_fd_pr__res_high_po w=0.35 l=110
xload_p1 vdd load_p1 vss sky130_fd_pr__res_high_po w=0.35 l=110 $ four of 110 kohm, 0.45 V drop sets a gain near 8
xload_p2 load_p1 load_p2 vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 0.16 % sigma per load
xload_p3 load_p2 load_p3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xload_p4 load_p3 pre_p vss sky130_fd_pr__res_high_po w=0.35 l=110

* strongarm latch
xlatch_tail latch_tail strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
xlatch_in_set set_drain pre_p latch_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2, 2.4 mV pair sigma, divided by the preamp gain
xlatch_in_reset reset_drain pre_n latch_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2, 2.4 mV pair sigma, divided by the preamp gain
xlatch_n_set set_b reset_b set_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, l=0.5 trims its offset share
xlatch_n_reset reset_b set_b reset_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, l=0.5 trims its offset share
xlatch_p_set set_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, l=0.5 trims its offset share
xlatch_p_reset reset_b set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, l=0.5 trims its offset share
xcharge_set set_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
xcharge_reset reset_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
xcharge_set_drain set_drain strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
xcharge_reset_drain reset_drain strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge

* buffers
* the sr latch loads its inputs differently in each state, so inverters keep that off the strongarm outputs
xset_n set set_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic, light load on the latch
xset_p set set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25 for leakage
xreset_n reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic, light load on the latch
xreset_p reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25 for leakage

* nor latch, cleared while disabled
xq_na q reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq_nb q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq_nc q enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq_pa q_mid1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, q only drives a gate
xq_pb q_mid2 q_b q_mid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
xq_pc q enable_b q_mid2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
xq_b_na q_b set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq_b_nb q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq_b_pa q_b_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xq_b_pb q_b q q_b_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair

* output
* out drives about 20 fF of wire and one gate in the logic
xout_n out q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input and its wire
xout_p out q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic input and its wire

.ends comp
