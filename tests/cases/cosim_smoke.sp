thorncal_cal through d_cosim

vclk clk 0 pulse(0 1.8 62.5n 1n 1n 61.5n 125n)
vrst_n rst_n 0 pwl(0 0 200n 0 201n 1.8)
vcomp comp_out 0 0

* digital inputs
aadc [comp_out rst_n clk] [comp_out_d rst_n_d clk_d] adc_in
.model adc_in adc_bridge in_low=0.6 in_high=1.2 rise_delay=1e-9 fall_delay=1e-9

* port order is the msb first of din and dout
acal [comp_out_d rst_n_d clk_d]
+ [done_d cal_en_d comp_clk_d run_d rst_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ cal_logic
.model cal_logic d_cosim simulation="build/rtl/thorncal_cal_cosim.so"

* analog outputs
adac [done_d cal_en_d comp_clk_d run_d rst_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [done cal_en comp_clk run rst d7 d6 d5 d4 d3 d2 d1 d0] dac_out
.model dac_out dac_bridge out_low=0 out_high=1.8 t_rise=1e-9 t_fall=1e-9

.control
set num_threads=1
save clk rst_n done cal_en comp_clk run rst d7 d6 d1 d0
tran 5n 36u
meas tran wait_d0 find v(d0) at=20u
meas tran wait_d1 find v(d1) at=20u
meas tran wait_cal_en find v(cal_en) at=20u
meas tran wait_done find v(done) at=20u
meas tran rst_fall when v(rst)=0.9 fall=1
meas tran run_rise when v(run)=0.9 rise=1
meas tran run_fall when v(run)=0.9 fall=1
meas tran comp_clk_rise when v(comp_clk)=0.9 rise=1
meas tran trial_d7 find v(d7) at=33u
meas tran trial_d0 find v(d0) at=33u
.endc

.end
