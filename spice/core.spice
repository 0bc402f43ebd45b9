* drawn core: start-up and current generator
.subckt core vdd vsu vss pg pc iu
xstartup vdd vsu vss na nbd na nbd out vcn startup
xcurrgen vdd vss pg pc iu na nbd out vcn currgen
.ends core
