ramp alone, capacitance on vramp and reset residual
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ramp.spice

vdd vdd 0 {vdd}

* ramp half's current
iramp 0 iin 0.9u

* reset until 200 ns, a 4 us ramp, then two cycles of reset from 4300 ns
vrst rst 0 pwl(0 {vdd} 200n {vdd} 201n 0 4300n 0 4301n {vdd} 4550n {vdd} 4551n 0)
vrun run 0 pwl(0 0 250n 0 251n {vdd} 4250n {vdd} 4251n 0)
xramp vdd 0 iin rst run vramp ramp

* bench copy of the ramp capacitor, charged at 1 V/us
vcap capcopy 0 pwl(0 0 100n 0 1100n 1)
xcap capcopy 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=4 mult=4

.options method=gear

.control
set num_threads=1
tran 1n 4600n

* two levels below vref, clear of the run edge
meas tran t_low when v(vramp)=0.2 rise=1
meas tran t_high when v(vramp)=0.6 rise=1
meas tran i_copy avg i(vcap) from=300n to=900n
let c_pf = 0.9e-6*(t_high - t_low)/0.4*1e12
echo "c_pf = $&c_pf"
let parasitic = (0.9e-6*(t_high - t_low)/0.4 + i_copy*1e-6)*1e15
echo "parasitic_ff = $&parasitic"

meas tran v_residual find v(vramp) at=4548n
let residual = v_residual*1e3
echo "reset_residual_mv = $&residual"
.endc
.end
