* a comparator with no device on inp
.subckt comp vdd vss pg pc inp inn clk en out
X4 drain_p inn tail vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.36 as=0.72 ps=4.72 w=2 l=2 m=2 mult=2
X5 pre_n vdd drain_n vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 m=1 mult=1
X7 net_a vdd vss sky130_fd_pr__res_high_po_0p35 l=110
X8 net_b net_a vss sky130_fd_pr__res_high_po_0p35 l=110
X9 net_c net_b vss sky130_fd_pr__res_high_po_0p35 l=110
X10 pre_n net_c vss sky130_fd_pr__res_high_po_0p35 l=110
X11 net_d vdd vss sky130_fd_pr__res_high_po_0p35 l=110
X12 net_e net_d vss sky130_fd_pr__res_high_po_0p35 l=110
X13 net_f net_e vss sky130_fd_pr__res_high_po_0p35 l=110
X14 pre_p net_f vss sky130_fd_pr__res_high_po_0p35 l=110
X15 vss vss vss sky130_fd_pr__res_high_po_0p35 l=110
C0 inp vss 1.4f
.ends
