* ==============================================================================
* detector_behavioural.spice  --  XOR-augmented phase detector with ideal switches
* ==============================================================================
.subckt detector_behavioural refb fb sel inject_en pump_en isrc isnk vctl vbuf
+ both early wide vdd vss

* Input bridges
abridge [refb fb sel inject_en pump_en] [refb_d fb_d sel_d inject_d pump_d] detector_behavioural_adc
ahigh high detector_behavioural_pullup

* Matched gating
agate_a [refb_d high] a detector_behavioural_gate
agate_b [fb_d sel_d]  b detector_behavioural_gate

* Flip-flops and delayed reset
* The both output is taken ahead of the inject_en hold, because the divider must
* keep counting while inject_en is low.
aup   high a null reset up   upb   detector_behavioural_dff
adown high b null reset down downb detector_behavioural_dff
aboth [up down] both_d detector_behavioural_gate
areset_delay both_d both_late detector_behavioural_reset_delay
ahold inject_d inject_n detector_behavioural_inverter
areset [both_late inject_n] reset detector_behavioural_or

* Matched delays D
adelay_up   up   up_late   detector_behavioural_delay
adelay_down down down_late detector_behavioural_delay

* XOR augmentation
* Where |e| > D, the lagging flip-flop rises while its XOR is still high, so its
* AND passes a pulse of about the XOR delay (10 ps) in the wrong direction. The
* race is kept because the transistor detector has it too.
axor_up   [up down_late] xor_up   detector_behavioural_xor
axor_down [up_late down] xor_down detector_behavioural_xor
aand_up   [xor_up up pump_d]     drive_up   detector_behavioural_gate3
aand_down [xor_down down pump_d] drive_down detector_behavioural_gate3

* Arbiter and window flag
afirst a b null null first firstb detector_behavioural_dff
adelay_window_a a a_window detector_behavioural_window
adelay_window_b b b_window detector_behavioural_window
alate_b b a_window null null b_in_window b_late detector_behavioural_dff
alate_a a b_window null null a_in_window a_late detector_behavioural_dff
awide [b_late a_late] wide_raw detector_behavioural_or
acapture both_late capture detector_behavioural_capture_delay
aearly first    capture null null early_d earlyb detector_behavioural_dff
awide_hold wide_raw capture null null wide_d wideb detector_behavioural_dff

* Output bridges
aout [both_late early_d wide_d drive_up drive_down] [both early wide steer_up steer_down]
+ detector_behavioural_dac

* Steering switches
bup_on    isrc vctl i = 10m*v(steer_up)*(v(isrc,vss) - v(vctl,vss))/v(vdd,vss)
bup_off   isrc vbuf i = 10m*(1 - v(steer_up)/v(vdd,vss))*(v(isrc,vss) - v(vbuf,vss))
bdown_on  vctl isnk i = 10m*v(steer_down)*(v(vctl,vss) - v(isnk,vss))/v(vdd,vss)
bdown_off vbuf isnk i = 10m*(1 - v(steer_down)/v(vdd,vss))*(v(vbuf,vss) - v(isnk,vss))

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------
* Every digital delay is set, because XSPICE defaults to 1 ns. d_dff adds its
* own rise_delay and fall_delay to clk_delay, so those are set to 1 ps. The
* reset path from the later edge to the flip-flops is 190 ps, against D = 100 ps.
.model detector_behavioural_adc            adc_bridge(in_low=0.899 in_high=0.901 rise_delay=1f fall_delay=1f)
.model detector_behavioural_dac            dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)
.model detector_behavioural_pullup         d_pullup
.model detector_behavioural_gate           d_and(rise_delay=30p fall_delay=30p)
.model detector_behavioural_gate3          d_and(rise_delay=10p fall_delay=10p)
.model detector_behavioural_or             d_or(rise_delay=20p fall_delay=20p)
.model detector_behavioural_xor            d_xor(rise_delay=10p fall_delay=10p)
.model detector_behavioural_inverter       d_inverter(rise_delay=10p fall_delay=10p)
.model detector_behavioural_delay          d_buffer(rise_delay=100p fall_delay=100p)
.model detector_behavioural_reset_delay    d_buffer(rise_delay=120p fall_delay=120p)
.model detector_behavioural_window         d_buffer(rise_delay=150p fall_delay=150p)
.model detector_behavioural_capture_delay  d_buffer(rise_delay=60p fall_delay=60p)
.model detector_behavioural_dff            d_dff(clk_delay=19p set_delay=19p reset_delay=19p rise_delay=1p fall_delay=1p ic=0)
.ends detector_behavioural
