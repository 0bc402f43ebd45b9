* comp measurement, a stand-in comparator that trips at -50 mV, below the reach of the staircase
.subckt comp vdd vss pg pc inp inn clk en out
bsupply vdd vss i = (v(en,vss) > 0.9)*(2u + 3u*(v(clk,vss) > 0.9)) + 0.15n

* decision, transparent while clk is high and cleared while disabled
bsample decision vss i = 1m*(v(en,vss) > 0.9)*(v(clk,vss) > 0.9)*(v(decision,vss) - 1.8*(v(inp,inn) > -50m))
+ + 1m*(v(en,vss) < 0.9)*v(decision,vss)
chold decision vss 10f
rhold decision vss 1e12

* output
bdrive drive vss v = 1.8*(v(decision,vss) > 0.9)
rout drive out 2k
cout out vss 1p
.ends comp

vsupply vdd 0 1.8
vdut vdd vdd_dut 0

vref ref 0 0.78
rref ref inn 10k
cref inn 0 1p

vbase ramp_base 0 0.744
vstep ramp_step 0 8m
vlevel ramp_level 0 pwl(0 0 255n 0 257n 1 505n 1 507n 2 755n 2 757n 3 1005n 3 1007n 4
+ 1255n 4 1257n 5 1505n 5 1507n 6 1755n 6 1757n 7 2005n 7 2007n 8 2255n 8 2257n 9
+ 2505n 9 2507n 10)
bramp ramp 0 v = v(ramp_base) + v(ramp_step)*v(ramp_level)
rramp ramp inp 10k
cramp inp 0 1p

vclk clock 0 pulse(0 1.8 125n 2n 2n 123n 250n)
vrun run 0 pwl(0 1 10u 1)
bclk clk 0 v = v(clock)*v(run)
ven en 0 pwl(0 1.8 10u 1.8)

xdut vdd_dut 0 pg pc inp inn clk en out comp
