* Behavioural ring, development only
* A d_osc with the gain of the transistor ring's 1.2 GHz band. Edit the table
* from the osc bench when the ring changes.

.subckt vco vctrl ifloor b0 b1 b2 b3 ck vdd vss
aosc vctrl ckd vco_behav_osc
abridge [ckd] [ck] vco_behav_dac
rfloor ifloor vss 10k
.model vco_behav_osc d_osc(cntl_array=[0.0 0.4 0.9 1.4 1.8]
+ freq_array=[0.68e9 0.875e9 1.2e9 1.525e9 1.785e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model vco_behav_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends vco
