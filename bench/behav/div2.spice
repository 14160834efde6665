* Behavioural divide-by-2, development only

.subckt div2 ck en ck2 vdd vss
ain [ck] [ckd] div2_behav_adc
adiv ckd ck2d div2_behav_div
aout [ck2d] [ck2] div2_behav_dac
.model div2_behav_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model div2_behav_div d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=30e-12 fall_delay=30e-12)
.model div2_behav_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends div2
