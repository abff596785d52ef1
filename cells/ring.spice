* ==============================================================================
* ring.spice  --  current-starved injection ring with band capacitors
* ==============================================================================

.subckt ring vctl band0 band1 band2 ref_in sel skip refb fb out vdd vss
xcore vctl band0 band1 band2 ref_in sel skip refb fb out out pbias nbias vdd vss ring_open
.ends ring

* ------------------------------------------------------------------------------
* Ring opened after stage 3
* ------------------------------------------------------------------------------
* Stage 4 takes its input from drive, which the ring ties to out. The detector
* bench drives it instead, so that a single ring edge can be placed at will.
.subckt ring_open vctl band0 band1 band2 ref_in sel skip refb fb out drive pbias nbias vdd vss

* ------------------------------------------------------------------------------
* V-to-I
* ------------------------------------------------------------------------------
* Two degenerated legs share the diode. The native leg alone gives a current
* ratio of only 1.7 over the window, which the ring compresses to 1.3 in
* frequency at ss. The lvt leg starts later and raises the ratio to about 2.4.
xvi_nat    vi_gate vctl vi_src vss  sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 ad=2.9  as=2.9  pd=20.58  ps=20.58  $ native, low Vgs
xvi_res    vi_src vss vss           sky130_fd_pr__res_high_po   w=1  l=60                                  $ 20 kohm
xvi_lvt    vi_gate vctl vi_lsrc vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8  as=5.8  pd=40.58  ps=40.58  $ offset leg, steepens the gain
xvi_lres   vi_lsrc vss vss          sky130_fd_pr__res_high_po   w=1  l=30                                  $ 10 kohm
xvi_diode  vi_gate vi_gate vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=80 l=1   ad=23.2 as=23.2 pd=160.58 ps=160.58 $ low Vsg, native headroom at 1.71 V

* nmos bias
xvi_copy   nbias vi_gate vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=80 l=1   ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 1:1 copy, long for low CLM
xvi_ndiode nbias nbias vss vss      sky130_fd_pr__nfet_01v8     w=2  l=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58   $ high Vov keeps starving devices small

* pmos bias
xvi_ncopy  pbias nbias vss vss      sky130_fd_pr__nfet_01v8     w=2  l=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58   $ 1:1 copy
xvi_pdiode pbias pbias vdd vdd      sky130_fd_pr__pfet_01v8     w=6  l=0.5 ad=1.74 as=1.74 pd=12.58  ps=12.58  $ 3x nmos for equal Vov

* bias decoupling
* The refb replicas switch at every reference edge and kick both bias lines.
* 2 pF on each cuts that ripple from about 30 mV to under 10 mV.
xdecap_p   vdd pbias sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                                 $ 2 pF
xdecap_n   nbias vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                                 $ 2 pF

* ------------------------------------------------------------------------------
* Injection window
* ------------------------------------------------------------------------------
xwindow    out n2 refb sel skip sel_i selb_i vdd vss ring_window

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
xstage1    refb fb sel_i selb_i n1 pbias nbias band0 band1 band2 vdd vss ring_mux
xstage2    n1 n2  pbias nbias band0 band1 band2 vdd vss ring_stage
xstage3    n2 out pbias nbias band0 band1 band2 vdd vss ring_stage
xstage4    drive n4 pbias nbias band0 band1 band2 vdd vss ring_stage
xstage5    n4 fb  pbias nbias band0 band1 band2 vdd vss ring_stage

* ------------------------------------------------------------------------------
* Reference replica
* ------------------------------------------------------------------------------
xreplica4  ref_in r4 pbias nbias band0 band1 band2 vdd vss ring_stage
xreplica5  r4 refb   pbias nbias band0 band1 band2 vdd vss ring_stage

* ------------------------------------------------------------------------------
* Load balance
* ------------------------------------------------------------------------------
* Every stage output carries a detector NAND input, the divider inverter and
* the clock buffer inverter, real or dummy, so that all edges match fb.
xdet_n1    n1   vdd vss ring_gate wn=1    wp=1
xdiv_n1    n1   vdd vss ring_gate wn=0.65 wp=1
xbuf_n1    n1   vdd vss ring_gate wn=0.5  wp=1
xdet_n2    n2   vdd vss ring_gate wn=1    wp=1
xdiv_n2    n2   vdd vss ring_gate wn=0.65 wp=1
xbuf_n2    n2   vdd vss ring_gate wn=0.5  wp=1
xdet_out   out  vdd vss ring_gate wn=1    wp=1
xdiv_out   out  vdd vss ring_gate wn=0.65 wp=1
xdet_n4    n4   vdd vss ring_gate wn=1    wp=1
xdiv_n4    n4   vdd vss ring_gate wn=0.65 wp=1
xbuf_n4    n4   vdd vss ring_gate wn=0.5  wp=1
xbuf_fb    fb   vdd vss ring_gate wn=0.5  wp=1
xdet_r4    r4   vdd vss ring_gate wn=1    wp=1
xdiv_r4    r4   vdd vss ring_gate wn=0.65 wp=1
xbuf_r4    r4   vdd vss ring_gate wn=0.5  wp=1
xdiv_refb  refb vdd vss ring_gate wn=0.65 wp=1
xbuf_refb  refb vdd vss ring_gate wn=0.5  wp=1

* The window's clock, clear and reference inputs load out, n2 and refb, so
* every other stage output carries the same gate.
xwin_n1    n1   vdd vss ring_gate wn=2 wp=1
xwin_n4    n4   vdd vss ring_gate wn=2 wp=1
xwin_fb    fb   vdd vss ring_gate wn=2 wp=1
xwin_r4    r4   vdd vss ring_gate wn=2 wp=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimates for about 15 um of metal 1 on every stage output, equal by design.
cw_n1      n1   vss 2f
cw_n2      n2   vss 2f
cw_out     out  vss 2f
cw_n4      n4   vss 2f
cw_fb      fb   vss 2f
cw_r4      r4   vss 2f
cw_refb    refb vss 2f

.ends ring_open

* ==============================================================================
* Private cells
* ==============================================================================

* ------------------------------------------------------------------------------
* Starved inverter
* ------------------------------------------------------------------------------
* Minimum length throughout, because band 0 must reach 680 MHz at ss.
.subckt ring_stage in out pbias nbias band0 band1 band2 vdd vss
xstarve_p  vp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5  ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 6x pbias diode
xinv_p     out in vp vdd    sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ strong, so the starving current sets the edge
xinv_n     out in vn vss    sky130_fd_pr__nfet_01v8 w=6  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ strong, so the starving current sets the edge
xstarve_n  vn nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58 $ 6x nbias diode
xband      out band0 band1 band2 vss ring_band
.ends ring_stage

* ------------------------------------------------------------------------------
* Starved inverting mux
* ------------------------------------------------------------------------------
* Each branch has its own starving pair of the same size. With one shared
* pair, refb switching in the deselected branch kicked the shared nodes and
* moved the ring's own edges by up to 45 ps at every reference edge. A branch
* on its own rail is slower than the shared stage was, so its starving pair is
* 10x the bias diodes where ring_stage has 6x.
.subckt ring_mux refb fb sel selb out pbias nbias band0 band1 band2 vdd vss
xref       refb sel selb out pbias nbias vdd vss ring_mux_branch
xfb        fb selb sel out pbias nbias vdd vss ring_mux_branch
xband      out band0 band1 band2 vss ring_band
.ends ring_mux

* One branch, selected while on is high and off is low
* Select gates sit next to the output and are static during every edge that
* the ring passes, because the window moves them only while both inputs agree.
.subckt ring_mux_branch in on off out pbias nbias vdd vss
xstarve_p  vp pbias vdd vdd  sky130_fd_pr__pfet_01v8 w=60 l=0.5  ad=17.4  as=17.4  pd=120.58 ps=120.58 $ 10x pbias diode, own rail
xstarve_n  vn nbias vss vss  sky130_fd_pr__nfet_01v8 w=20 l=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ 10x nbias diode, own rail
xin_p      p in vp vdd       sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ input load equal to ring_stage
xsel_p     out off p vdd     sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ as data device
xsel_n     out on n vss      sky130_fd_pr__nfet_01v8 w=6  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ as data device
xin_n      n in vn vss       sky130_fd_pr__nfet_01v8 w=6  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ input load equal to ring_stage
.ends ring_mux_branch

* ------------------------------------------------------------------------------
* Injection window
* ------------------------------------------------------------------------------
* armb falls when out rises in a cycle whose sel is high, whose skip is low
* and whose refb is still low, so a reference more than about two stages early is not injected
* and the ring's own edge passes. armb and arm form a latch that regenerates at
* the sampling point and holds through the injected edge. n2's rise after the
* injected edge clears it while refb and fb are both high.
.subckt ring_window out n2 refb sel skip sel_i selb_i vdd vss

* skip, inverted
xskipn_p   skipn skip vdd vdd       sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xskipn_n   skipn skip vss vss       sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* reference, inverted
xrefn_p    refn refb vdd vdd        sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ window load, as on every stage
xrefn_n    refn refb vss vss        sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ window load, as on every stage

* set: armb = not(out and refn and sel and skipn), held low by arm
* sel takes a stack device of its own, because a gate after the divider
* arrived with out's rise at ss. out sits next to armb, because it comes last.
xset_clk   armb out s1 vss          sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ window load; low Vt samples early on out's slow edge
xset_ref   s1 refn s2 vss           sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ off the ring, so wide
xset_sel   s2 sel s3 vss            sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ off the ring, so wide
xset_skip  s3 skipn vss vss         sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ off the ring, so wide
xhold_n    armb arm vss vss         sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ weak, so the clear can override it

* clear
* n2's rise after the injected edge pulls armb up against the weak hold, one
* stage before out falls, through an unstarved inverter for a sharp edge. out
* low and sel low hold it clear through the rest of the cycle, and sel low
* also clears a latch that powered up set. refb high keeps it clear
* once arm is low.
xn2x_p     n2x n2 vdd vdd           sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ window load, as on every stage
xn2x_n     n2x n2 vss vss           sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ window load, as on every stage
xclr_n2    armb n2x vdd vdd         sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 4x the hold's strength
xclr_clk   armb out vdd vdd         sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ window load, as on every stage
xclr_sel   armb sel vdd vdd         sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xup_ref    u1 refn vdd vdd          sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xhold_p    armb arm u1 vdd          sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* latch feedback
xarm_p     arm armb vdd vdd         sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xarm_n     arm armb vss vss         sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* select drivers
* sel_i comes straight from armb, one gate after the sample, because the
* reference branch's pull-down must be on before refb rises. Each driver is
* sized near a fan-out of 4 into its 18 um of mux gates, so that armb stays
* light for the stack.
xdrv_p     sel_i armb vdd vdd       sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xdrv_n     sel_i armb vss vss       sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xdrvb_p    selb_i arm vdd vdd       sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xdrvb_n    selb_i arm vss vss       sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
cw_sel     sel_i vss 3f
cw_selb    selb_i vss 3f
.ends ring_window

* ------------------------------------------------------------------------------
* Band capacitors
* ------------------------------------------------------------------------------
* Weights 11, 24 and 52 fF instead of 1:2:4 keep every step between adjacent
* codes near 20% against a stage capacitance of about 54 fF.
.subckt ring_band node band0 band1 band2 vss
xcap0      node bot0 sky130_fd_pr__cap_mim_m3_1 w=2.195 l=2.195                                        $ 11 fF
xcap1      node bot1 sky130_fd_pr__cap_mim_m3_1 w=3.314 l=3.314                                        $ 24 fF
xcap2      node bot2 sky130_fd_pr__cap_mim_m3_1 w=4.949 l=4.949                                        $ 52 fF
xsw0       bot0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4 as=0.4 pd=3.34  ps=3.34  $ Ron*C near 5 ps
xsw1       bot1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ Ron*C near 5 ps
xsw2       bot2 band2 vss vss sky130_fd_pr__nfet_01v8 w=6.5  l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ Ron*C near 5 ps
.ends ring_band

* ------------------------------------------------------------------------------
* Load gate
* ------------------------------------------------------------------------------
.subckt ring_gate in vdd vss wn=1 wp=1
xp         dummy in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn         dummy in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ring_gate
