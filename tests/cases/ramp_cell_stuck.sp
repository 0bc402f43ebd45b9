* ramp_cell measurement, a stand-in ramp whose run never rises
.param vdd=1.8

.subckt ramp vdd vss iin rst run vramp
vsense iin vss 0
bsteer vss vramp i = i(vsense)*(v(run,vss) > 0.9)
sreset vramp vss rst vss reset_switch
cramp vramp vss 5p
.model reset_switch sw vt=0.9 vh=0.1 ron=100 roff=1e12
.ends ramp

vdd vdd 0 {vdd}
iramp 0 iin 0.9u
vrst rst 0 pwl(0 {vdd} 200n {vdd} 201n 0 4300n 0 4301n {vdd} 4550n {vdd} 4551n 0)
vrun run 0 0
xramp vdd 0 iin rst run vramp ramp

* bench copy, 4.94 pF of plates
vcap capcopy 0 pwl(0 0 100n 0 1100n 1)
ccap capcopy 0 4.94p

.options method=gear
