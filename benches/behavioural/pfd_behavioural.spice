* Behavioural detector for loop bring-up
.subckt pfd_behavioural vdd vss ref fdiv rst up upb dn dnb pflag
Ain [ref fdiv rst] [ref_d fdiv_d rst_d] pfd_behavioural_adc
Aone one pfd_behavioural_high
Azero zero pfd_behavioural_low
Aupflop one ref_d zero clear up_d upb_d pfd_behavioural_dff
Adnflop one fdiv_d zero clear dn_d dnb_d pfd_behavioural_dff
Aboth [up_d dn_d] both pfd_behavioural_delay
Aclear [both rst_d] clear pfd_behavioural_or
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_behavioural_dac
Rpflag pflag vss 10k
.model pfd_behavioural_adc adc_bridge(in_low=0.5 in_high=1.2 rise_delay=1p fall_delay=1p)
.model pfd_behavioural_high d_pullup
.model pfd_behavioural_low d_pulldown
.model pfd_behavioural_dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p)
.model pfd_behavioural_delay d_and(rise_delay=300p fall_delay=100p)
.model pfd_behavioural_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_behavioural_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends pfd_behavioural
