* Behavioural detector, development only

.subckt pfd ref fb limit upreq dnreq up upb dn dnb vdd vss
ain [ref fb] [refd fbd] pfd_behav_adc
aup one refd zero rst upd upbd pfd_behav_ff
adn one fbd zero rst dnd dnbd pfd_behav_ff
aand [upd dnd] rst pfd_behav_and
aone one pfd_behav_one
azero zero pfd_behav_zero
aout [upd upbd dnd dnbd upd dnd] [up upb dn dnb upreq dnreq] pfd_behav_dac
.model pfd_behav_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_behav_ff d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12)
.model pfd_behav_and d_and(rise_delay=200e-12 fall_delay=50e-12)
.model pfd_behav_one d_pullup
.model pfd_behav_zero d_pulldown
.model pfd_behav_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends pfd
