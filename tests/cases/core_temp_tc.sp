* core_temp measurement, current through a resistor with tc1 = 1e-3 and vref from one with tc1 = -2e-3
vdd vdd 0 1
viu iu iuv 0
rcur iuv 0 1k tc1=1e-3
rtop vdd vref 1k
rref vref 0 1k tc1=-2e-3
rlink iu vdd 1e-3
