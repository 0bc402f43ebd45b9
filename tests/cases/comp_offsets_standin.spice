* comp_offsets measurement, a stand-in core and a stand-in comparator that trips at inp - inn = threshold
.param threshold=1.3m

.subckt core vdd vsu vss pg pc iu
rpg vdd pg 100k
rpc vdd pc 100k
.ends core

* decision, transparent while clk is high and cleared while disabled
.subckt comp vdd vss pg pc inp inn clk en out
bsample decision vss i = 1m*(v(en,vss) > 0.9)*(v(clk,vss) > 0.9)*(v(decision,vss) - 1.8*(v(inp,inn) > threshold))
+ + 1m*(v(en,vss) < 0.9)*v(decision,vss)
chold decision vss 10f
rhold decision vss 1e12

bdrive drive vss v = 1.8*(v(decision,vss) > 0.9)
rout drive out 2k
cout out vss 1p
.ends comp
