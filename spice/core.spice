.subckt core vdd vsu vss pg pc iu
xstartup vdd vsu vss pa pb na nbd out vcn startup $ senses both loops' pmos gates, injects into na, nbd, out and vcn
xcurrgen vdd vss pg pc iu na nbd out vcn pa pb currgen
.ends core
