* pfd_behav: behavioural tri-state phase-frequency detector
.subckt pfd_behav ref fb up dn vdd vss

Ain [ref fb] [ref_d fb_d] pfd_adc
Aone one pfd_one
Aup one ref_d null clear up_d null pfd_dff
Adn one fb_d null clear dn_d null pfd_dff

* the reset path delay keeps both pulses about 40 ps wide at lock, clear of the dead zone
Aclear [up_d dn_d] clear pfd_and
Aout [up_d dn_d] [up dn] pfd_dac

.model pfd_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model pfd_one d_pullup load=1f
.model pfd_dff d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0
.model pfd_and d_and rise_delay=30p fall_delay=30p
.model pfd_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p
.ends pfd_behav
