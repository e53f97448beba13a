* Behavioural divider for loop bring-up
* The modulus comes from the deck's div_modulus parameter.
.subckt divider_behavioural vdd vss clk p0 p1 p2 s0 s1 rst fdiv
Ain [clk rst] [clk_d rst_d] divider_behavioural_adc
Ainv rst_d run_d divider_behavioural_inv
Agate [clk_d run_d] clk_gated divider_behavioural_and
Adiv clk_gated fdiv_d divider_behavioural_fdiv
Aout [fdiv_d] [fdiv] divider_behavioural_dac
.model divider_behavioural_adc adc_bridge(in_low=0.5 in_high=1.2 rise_delay=1p fall_delay=1p)
.model divider_behavioural_inv d_inverter(rise_delay=1p fall_delay=1p)
.model divider_behavioural_and d_and(rise_delay=1p fall_delay=1p)
.model divider_behavioural_fdiv d_fdiv(div_factor={div_modulus} high_cycles={floor(div_modulus/2)}
+ i_count=0 rise_delay=500p fall_delay=500p)
.model divider_behavioural_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends divider_behavioural
