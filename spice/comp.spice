.subckt comp vdd vss pg pc inp inn clk en out

* control inverters
xen_n enable_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xen_p enable_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, 2x for hole mobility
xenable_n enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xenable_p enable enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xclk_n clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xclk_p clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic

* strobe gating
xstrobe_na strobe clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xstrobe_nb strobe enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xstrobe_pa strobe_mid clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x again
xstrobe_pb strobe enable_b strobe_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x again
xstrobe_b_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch tail and four resets
xstrobe_b_p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch tail and four resets

* bias from pg, 100 nA
xbias_unit bias_mid pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10 $ ten units
xbias_cascode bias_drain pc bias_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10 $ unit cascodes
xbias_switch bias_n enable_b bias_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, drop under 10 mV at 100 nA
xbias_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 20 at 0.05 uA/um, 16 um2 keeps the tail within 2 %
xbias_off bias_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamps the tail off

* preamp
xtail tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 mult=12 $ 1.2 uA, weak inversion saturates at 0.1 V
xin_p pre_n inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 22 at 0.12 uA/um, 10 um2 for 1.5 mV pair sigma
xin_n pre_p inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 22 at 0.12 uA/um, 10 um2 for 1.5 mV pair sigma
xload_n pre_n pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 12 at 150 nA, gain near 7.5
xload_p pre_p pre_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 12 at 150 nA, gain near 7.5
xbleed_nu bleed_n pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=45 mult=45 $ 450 nA of the 600 nA branch
xbleed_nc pre_n pc bleed_n vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=45 mult=45 $ unit cascodes
xbleed_pu bleed_p pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=45 mult=45 $ 450 nA of the 600 nA branch
xbleed_pc pre_p pc bleed_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=45 mult=45 $ unit cascodes

* parking while disabled
* pulling both outputs to vdd stops the bleeds at once instead of letting them charge the nodes for microseconds
xpark_n pre_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch, little load on the output
xpark_p pre_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch, little load on the output

* strongarm latch, pmos input
xlatch_tail latch_tail strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xlatch_in_set set_x pre_n latch_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2, 4 mV pair sigma before the preamp gain
xlatch_in_reset reset_x pre_p latch_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2, 4 mV pair sigma before the preamp gain
xlatch_p_set set reset set_x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xlatch_p_reset reset set reset_x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xlatch_n_set set reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ regeneration
xlatch_n_reset reset set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ regeneration
xclear_set set strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset switch
xclear_reset reset strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset switch
xclear_set_x set_x strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset switch
xclear_reset_x reset_x strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset switch

* nor latch, cleared while disabled
xq_na q reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq_nb q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq_nc q enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq_pa q_m1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, kept small since q only drives a gate
xq_pb q_m2 q_b q_m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
xq_pc q enable_b q_m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
xq_b_na q_b set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq_b_nb q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq_b_pa q_b_m set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xq_b_pb q_b q q_b_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair

* output
xout_n out q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input and its wire
xout_p out q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic input and its wire

.ends comp
