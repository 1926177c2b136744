* Tri-state PFD in XSPICE digital, picosecond delays
.subckt pfd_behav ref fb up up_b dn dn_b vdd vss
aref [ref] [refd] pfd_adc
afb [fb] [fbd] pfd_adc
aone one pfd_one
aup one refd null rst upd upbd pfd_dff
adn one fbd null rst dnd dnbd pfd_dff
aand [upd dnd] rst pfd_and
aout [upd upbd dnd dnbd] [up up_b dn dn_b] pfd_dac
.model pfd_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup(load=1f)
.model pfd_dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=30p fall_delay=30p)
.model pfd_and d_and(rise_delay=150p fall_delay=30p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends pfd_behav
