.subckt currgen vdd vss pg pc iu na nbd out vcn pa pb
* loop a, nfet_01v8 pair 1:8, loops.csv row a_reg_k8
xma1 na na vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=4 mult=4 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ gm/ID 21 at 0.33 uA a finger (nfet_01v8 table, l=4), weak inversion
xma2 ka na sa vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=32 mult=32 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ K = 8 (loops.csv a_reg_k8), gm/ID 23
xra sa vss vss sky130_fd_pr__res_high_po w=1 l=155 $ 50 kohm, 1.4 uA loop, sets 1.9 uA on pg
xmac pa vcn ka vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ cascode, holds ka near 0.4 V against the supply
xpa3 pad pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at ss 1.62 V, gm/ID 6 at l=16 for a 0.5 % mirror sigma
xpa3c pa vcp pad vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascoded diode, same drain voltage as the copies
xpa4 pan pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpa3
xpa4c na vcp pan vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xpa3c

* loop b, lvt diode against nfet_01v8, loops.csv row b_lvt_reg_k64
* the diode has eight times its first area for matching, and its longer channel raises its threshold, so K doubles to keep loop b's resistor voltage at cold
xmb1 nbd nbd vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 20 at 26 nA/um (nfet_01v8_lvt table, l=16), 160 um2 for a 0.43 mV sigma
xmb2 kb nbd sb vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 m=128 mult=128 ad=0.73 as=0.73 pd=5.6 ps=5.6 $ K = 128 against the l=16 diode, gm/ID 25
xrb sb vss vss sky130_fd_pr__res_high_po w=1 l=706 $ 230 kohm, ratio to xra tuned on the extracted core for the least box drift
xmbc pb vcn kb vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.73 as=0.73 pd=5.6 ps=5.6 $ cascode, as xmac
xpb3 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.27 uA, gm/ID 7 at l=16 for matching
xpb3c pb vcp pbd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascoded diode
xpb4 pbn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpb3
xpb4c nbd vcp pbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpb3c

* cascode bias
xpa6 vcn pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 uA, a quarter of loop a
xmcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ gm/ID 8 at 0.3 uA, vcn about 0.8 V
xma3 vcp na vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ one finger of xma1, 0.33 uA
xpcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ gm/ID 4.4 at 0.4 uA/um (pfet_01v8_lvt table, l=16), keeps the diode-side cascodes out of triode at fs and ff

* subtractor, out = ia - 1.5 ib
xpa5 pon pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unity copy of loop a
xpa5c out vcp pon vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xpa3c
xmb5 out nbd vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.5 x xmb1 from the same unit, 0.35 mV sigma
xmo1 out out vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 10 at l=16 keeps the copy sigma near 1 %

* pg line, 2.5 x out into a 250-unit cascoded diode
xmo2 pgk out vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 x xmo1, 2.4 uA, so pg carries at least 2 uA at every corner
xmo2c pg vcn pgk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, keeps pg's swing off xmo2
xpgu pgn pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 m=250 mult=250 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit device, 9.5 nA, gm/ID 14 at 24 nA/um (pfet_01v8 table, l=16), 2.9 % current sigma
xpgc pg pc pgn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=250 mult=250 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ unit cascode, gm/ID 17, leaves 0.25 V across the unit
xpcd pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 m=4 mult=4 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ gm/ID 8.5 at 95 nA each sets pc; four in parallel slew the cascode gates in time
xmo3 pc out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=4 mult=4 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ 95 nA each, 0.38 uA

* untrimmed copy for vgen
xiuu iun pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 m=200 mult=200 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 200 units, the untrimmed 1.9 uA
xiuc iu pc iun vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=200 mult=200 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ cascode
.ends currgen
