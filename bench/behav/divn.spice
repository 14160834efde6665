* Behavioural counter of 12, development only
* The ratio pins are ignored, so this stands in for N = 24 alone.

.subckt divn ck2 en r0 r1 r2 fb early late vdd vss
ain [ck2 en] [ck2d end] divn_behav_adc
agate [ck2d end] ckg divn_behav_and
adiv ckg fbd divn_behav_div
aout [fbd] [fb] divn_behav_dac
rearly fb early 1k
rlate fb late 1k
.model divn_behav_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model divn_behav_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model divn_behav_div d_fdiv(div_factor=12 high_cycles=6 i_count=6 rise_delay=100e-12 fall_delay=100e-12)
.model divn_behav_dac dac_bridge(out_low=0 out_high=1.8 t_rise=60p t_fall=60p)
.ends divn
