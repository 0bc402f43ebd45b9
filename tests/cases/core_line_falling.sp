* core_line measurement, current falling with the supply
vdd vdd 0 1.8
viu iu iuv 0
bload iuv 0 i=1u*(1-0.1*v(vdd))
rkeep iu vdd 1e9
