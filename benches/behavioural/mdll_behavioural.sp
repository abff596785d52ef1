* behavioural MDLL loop at 80 MHz
* ==============================================================================
* mdll_behavioural.sp  --  behavioural MDLL loop, hand-over and phase step
* ==============================================================================
.include ring_behavioural.spice
.include detector_behavioural.spice
.include charge_pump_behavioural.spice
.include loop_filter_behavioural.spice
.include divider_behavioural.spice
.include bias_behavioural.spice
.include clock_buffer_behavioural.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param tref    = 12.5n
.param period  = {tref/8}
.param start   = 1n
.param swap    = {start + 55.75*tref}
.param inject  = {start + 2.5*tref}
.param pump    = {start + 3.5*tref}

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdd     vdd       0  1.8
vlow    low       0  0
ven     en        0  1.8
vinject inject_en 0  pwl(0 0   {inject} 0   {inject+100p} 1.8)
vpump   pump_en   0  pwl(0 0   {pump}   0   {pump+100p}   1.8)
vpreset preset    0  pwl(0 1.8 {pump}   1.8 {pump+100p}   0)

* ------------------------------------------------------------------------------
* Reference with a quarter-period early step at cycle 56
* ------------------------------------------------------------------------------
* Both pulse trains are low at the swap time, so the switch leaves no edge.
vbefore before 0 pulse(0 1.8 {start}          100p 100p {tref/2-100p} {tref})
vafter  after  0 pulse(0 1.8 {start-period/4} 100p 100p {tref/2-100p} {tref})
bref    ref_in 0 v = time < {swap} ? v(before) : v(after)

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
* The preset of 1.03 V stands in for a band whose preset frequency is 3% above
* 640 MHz, because the ring is calibrated to 640 MHz at vctl = 1.0 V.
xring     vctl low low low ref_in sel refb fb out vdd 0 ring_behavioural
xdetector refb fb sel inject_en pump_en isrc isnk vctl vbuf both early wide vdd 0
+         detector_behavioural
xpump     vctl low low low low low low low low low ibias isrc isnk vbuf vdd 0
+         charge_pump_behavioural icp=20u vlock=1.0
xfilter   vctl preset vdd 0 loop_filter_behavioural cfilter=2.8p vpreset=1.03
xdivider  fb both inject_en sel div vdd 0 divider_behavioural
xbias     en ibias vdd 0 bias_behavioural
xbuffer   out clk_out vdd 0 clock_buffer_behavioural
cload     clk_out 0 0.5p

.ic v(xring.s1)=0 v(xring.s2)=1.8 v(xring.s3)=0 v(xring.s4)=1.8 v(fb)=0 v(vctl)=1.03

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1

* The 3 ps maximum step keeps the run under two minutes. The bridges move every
* detector edge to the next time point, which leaves a dead zone of about one
* step around lock.
tran 1p 1.301u 0 3p

let tref   = 12.5n
let dwidth = 100p
let cycles = 104
let ta     = vector(cycles)*0
let tb     = vector(cycles)*0
let found  = vector(cycles)*0
let lead   = vector(cycles)*0
let margin = vector(cycles)*0
let early_seen = vector(cycles)*0
let wide_seen  = vector(cycles)*0

* Edges of every comparison
* A failed meas keeps its old value, so every result is checked against its
* own window before use.
let k = 0
while k lt cycles
  let n = k + 1
  meas tran edge_a when v(refb)=0.9 rise=$&n
  let from = edge_a - tref/2
  let sel_up = 0
  let edge_b = 0
  meas tran sel_up when v(sel)=0.9 rise=1 td=$&from
  meas tran edge_b when v(fb)=0.9 rise=1 td=$&sel_up
  let ta[k] = edge_a
  let tb[k] = edge_b
  if (sel_up gt from) & (edge_b lt edge_a + tref/2)
    let found[k] = 1
    let lead[k] = edge_a - sel_up
    let later = edge_a
    if edge_b gt edge_a
      let later = edge_b
    end
    meas tran sel_down when v(sel)=0.9 fall=1 td=$&later
    meas tran fb_down when v(fb)=0.9 fall=1 td=$&later
    let margin[k] = fb_down - sel_down
    let held = edge_a + tref/2
    meas tran early_held find v(early) at=$&held
    meas tran wide_held find v(wide) at=$&held
    let early_seen[k] = early_held gt 0.9
    let wide_seen[k]  = wide_held gt 0.9
  end
  let k = k + 1
end
let e = (tb - ta)*found

* Response to the step at cycle 56
let pre_mean   = mean(e[48,55])
let response   = e[57,88] - pre_mean
let kick       = e[56] - pre_mean
let head       = response[1,22]
let tail       = response[2,23]
let alpha_fit  = 1 - mean(head*tail)/mean(head*head)
let alpha_kick = -2*response[0]/(kick + dwidth)

* Loop equation at vctl = 1.0 V
let alpha_expect = 2*tref*20u/2.8p

* Lock over cycles 88 to 103
let locked    = e[88,103]
let lock_mean = mean(locked)
let lock_peak = vecmax(abs(locked))

* Small-signal part of the acquisition
let head          = e[14,33] - lock_mean
let tail          = e[15,34] - lock_mean
let alpha_acquire = 1 - mean(head*tail)/mean(head*head)

* Output edges over cycles 88 to 103
let high  = v(fb) gt 0.9
let last  = length(high) - 1
let prior = last - 1
let rises = (high[1,$&last] - high[0,$&prior]) gt 0
let span  = (time[1,$&last] gt ta[88]) * (time[1,$&last] le ta[103] + tref)
let edges = mean(rises*span)*length(span)

* sel timing over the pumped cycles
let lead_min   = vecmin(lead[4,103])
let margin_min = vecmin(margin[4,103])

* ------------------------------------------------------------------------------
* Print
* ------------------------------------------------------------------------------
echo "---- figures"
echo "cycle  error_ps  early  wide"
let k = 3
while k lt cycles
  let ek = e[k]*1e12
  let xk = early_seen[k]
  let wk = wide_seen[k]
  echo "$&k  $&ek  $&xk  $&wk"
  let k = k + 1
end

let print_before   = pre_mean*1e12
let print_kick     = kick*1e12
let print_first    = response[0]*1e12
let print_mean     = lock_mean*1e12
let print_peak     = lock_peak*1e12
let print_lead     = lead_min*1e12
let print_lead56   = lead[56]*1e12
let print_margin   = margin_min*1e12
let print_margin56 = margin[56]*1e12
echo "pre_step_mean_ps = $&print_before"
echo "step_error_ps = $&print_kick"
echo "first_response_ps = $&print_first"
echo "alpha_expected = $&alpha_expect"
echo "alpha_decay = $&alpha_fit"
echo "alpha_kick = $&alpha_kick"
echo "alpha_acquire = $&alpha_acquire"
echo "lock_mean_ps = $&print_mean"
echo "lock_peak_ps = $&print_peak"
echo "output_edges_88_103 = $&edges"
echo "sel_lead_min_ps = $&print_lead"
echo "sel_lead_56_ps = $&print_lead56"
echo "sel_clear_margin_min_ps = $&print_margin"
echo "sel_clear_margin_56_ps = $&print_margin56"
rusage trantime
.endc
.end
