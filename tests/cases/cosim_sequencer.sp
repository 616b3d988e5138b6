* The whole bench's sequencer alone on its bridges, Q held low, for 300 ns;
* the measures take VDD/2 of the 1.8 V supply
.param vdd=1.8
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vrst rst_src 0 pwl(0 0 45n 0 45.1n {vdd})
Vq q 0 0
aclk [clk_src rst_src q q q q q q q q] [dclk drst dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7] to_digital
.model to_digital adc_bridge in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=10p fall_delay=10p
aseq [dclk drst dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [dmargin dread dword7 dword6 dword5 dword4 dword3 dword2 dword1 dword0
+ dce dwe da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dtrim2 dtrim1 dtrim0 dtest_read dfinished dpass ddone dfail]
+ sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["SEQUENCER_IMAGE"] delay=10p
aout [dce dwe dtrim0 dmargin] [ce we trim0 margin] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p input_load=1e-15
Rce ce 0 1k
Rwe we 0 1k
Rtrim0 trim0 0 1k
Rmargin margin 0 1k
.control
tran 100p 300n
meas tran ce_rise when v(ce)=0.9 rise=1
meas tran margin_rise when v(margin)=0.9 rise=1
meas tran trim0_rise when v(trim0)=0.9 rise=1
.endc
.end
