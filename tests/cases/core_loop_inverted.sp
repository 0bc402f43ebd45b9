* core_loop measurement, loop a returns -0.5, as a break on a negative-feedback loop would
.subckt loop_pole vdd vsu vss pg pc iu loop_return loop_drive gain=0.5 pole=1k
ibias vdd iu 2u
ioffset vss loop_return 10u
gloop vss loop_return loop_drive vss {gain*1m}
rloop loop_return vss 1k
cloop loop_return vss {1/(2*3.141592653589793*1k*pole)}
.ends loop_pole
.subckt core_loop_a vdd vsu vss pg pc iu loop_return loop_drive
x1 vdd vsu vss pg pc iu loop_return loop_drive loop_pole gain=-0.5 pole=1k
.ends core_loop_a
.subckt core_loop_b vdd vsu vss pg pc iu loop_return loop_drive
x1 vdd vsu vss pg pc iu loop_return loop_drive loop_pole gain=0.7 pole=10k
.ends core_loop_b
.param vdd=1.8
