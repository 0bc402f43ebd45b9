* core_loop measurement, loop a 0.3 through a second-order low-pass with Q = 2 at 5.03 kHz, loop b 0.5 with a pole at 1 kHz
.subckt loop_pole vdd vsu vss pg pc iu loop_return loop_drive gain=0.5 pole=1k
ibias vdd iu 2u
ioffset vss loop_return 10u
gloop vss loop_return loop_drive vss {gain*1m}
rloop loop_return vss 1k
cloop loop_return vss {1/(2*3.141592653589793*1k*pole)}
.ends loop_pole
.subckt loop_peak vdd vsu vss pg pc iu loop_return loop_drive
ibias vdd iu 2u
eloop mid vss loop_drive vss 0.3
rres mid tank 15.811388
lres tank loop_return 1m
cres loop_return vss 1u
.ends loop_peak
.subckt core_loop_a vdd vsu vss pg pc iu loop_return loop_drive
x1 vdd vsu vss pg pc iu loop_return loop_drive loop_peak
.ends core_loop_a
.subckt core_loop_b vdd vsu vss pg pc iu loop_return loop_drive
x1 vdd vsu vss pg pc iu loop_return loop_drive loop_pole gain=0.5 pole=1k
.ends core_loop_b
.param vdd=1.8
