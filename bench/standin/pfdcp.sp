* ------------------------------------------------------------------------------------------------
* standin/pfdcp.sp : behavioural detector and pump for loop bring-up only
* ------------------------------------------------------------------------------------------------

.subckt pfdcp_standin ref div vctrl vdd vss icp=100u
Aref  [ref div] [dref ddiv] adc_in
Aup   one dref NULL rst_up up upb dff_sb
Adn   one ddiv NULL rst_up dn dnb dff_sb
Aand  [up dn] rst_up and_rst
Aone  one pull
Aupa  [up dn] [vup vdn] dac_out
Bcp   vss vctrl I = {icp}*((v(vup) > 0.35) - (v(vdn) > 0.35))
.model adc_in  adc_bridge (in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model dac_out dac_bridge (out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
.model dff_sb  d_dff (clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=5e-12 fall_delay=5e-12)
.model and_rst d_and (rise_delay=40e-12 fall_delay=40e-12)
.model pull    d_pullup (load=1e-12)
.ends
