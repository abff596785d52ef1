* ==============================================================================
* divider_behavioural.spice  --  divide-by-8 on falling fb with sel control
* ==============================================================================
.subckt divider_behavioural fb both inject_en sel div vdd vss

* Input bridges
abridge [fb both inject_en] [fb_d both_d inject_d] divider_behavioural_adc
alow low divider_behavioural_pulldown
aclock fb_d fb_n divider_behavioural_inverter
ahold inject_d inject_n divider_behavioural_inverter

* Count of falling fb edges
acount0 count0b fb_n null both_d count0 count0b divider_behavioural_dff
axor1   [count1 count0] next1 divider_behavioural_xor
acount1 next1   fb_n null both_d count1 count1b divider_behavioural_dff
acarry  [count1 count0] carry divider_behavioural_and
axor2   [count2 carry] next2 divider_behavioural_xor
acount2 next2   fb_n null both_d count2 count2b divider_behavioural_dff

* Restart flag
aflag low both_d inject_n null flag flagb divider_behavioural_dff

* sel on the eighth falling edge, or the first one after inject_en rises
afull  [count2 count1 count0] full divider_behavioural_and
aarm   [flag full] arm divider_behavioural_or
aallow [arm inject_d] raise divider_behavioural_and
aclear [both_d inject_n] clear divider_behavioural_or
asel   raise fb_n null clear sel_d selb divider_behavioural_dff

* Output bridges
aout [sel_d count2] [sel div] divider_behavioural_dac

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------
.model divider_behavioural_adc       adc_bridge(in_low=0.899 in_high=0.901 rise_delay=1f fall_delay=1f)
.model divider_behavioural_dac       dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model divider_behavioural_pulldown  d_pulldown
.model divider_behavioural_inverter  d_inverter(rise_delay=10p fall_delay=10p)
.model divider_behavioural_and       d_and(rise_delay=20p fall_delay=20p)
.model divider_behavioural_or        d_or(rise_delay=20p fall_delay=20p)
.model divider_behavioural_xor       d_xor(rise_delay=20p fall_delay=20p)
.model divider_behavioural_dff       d_dff(clk_delay=19p set_delay=19p reset_delay=19p rise_delay=1p fall_delay=1p ic=0)
.ends divider_behavioural
