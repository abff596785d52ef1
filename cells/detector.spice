* ==============================================================================
* detector.spice  --  XOR-augmented phase-frequency detector with pump switches
* ==============================================================================

* ------------------------------------------------------------------------------
* Gate library
* ------------------------------------------------------------------------------
.subckt detector_inv in out vdd vss wn=0.5 wp=1
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends detector_inv

.subckt detector_nand2 a b out vdd vss wn=1 wp=1
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends detector_nand2

.subckt detector_nor2 a b out vdd vss wn=0.5 wp=2
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends detector_nor2

.subckt detector_nand3 a b c out vdd vss wn=3 wp=1
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna out a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends detector_nand3

* Always-on transmission gate, used as a delay matched to one inverter
.subckt detector_pass in out vdd vss
xmp out vss in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn out vdd in vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends detector_pass

* Pass-gate XOR, out = a xor s. The undelayed input a passes straight
* through while s is low, so the up and down pulses start one pass gate after
* their own flip-flop.
.subckt detector_xor a ab s sb out vdd vss
* wide pass gates, the output feeds the AND directly
xmn1 a sb out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 a s out vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2 ab s out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 ab sb out vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends detector_xor

* ------------------------------------------------------------------------------
* Flip-flops
* ------------------------------------------------------------------------------
* Rising-edge flip-flop with D tied high and active-low reset. The master (m)
* is armed while clk is low and cleared by reset, so an edge that arrives
* during reset is dropped instead of setting q when reset ends.
.subckt detector_dff clk rstn q qb vdd vss
* master latch, off the clock path, so small
xarm   clk mb m vdd vss detector_nand2 wn=0.5 wp=0.5
xclr   rstn m mb vdd vss detector_nand2 wn=0.5 wp=0.5

* qb = not(rstn and (clk and m or q))
* reset pull-up sets t_rst, 2 um
xmpr qb rstn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc pz clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpm pz m vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpq qb q pz vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* three-high stack on the clock path, 2 um each
xmnr qb rstn nx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc nx clk ny vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnm ny m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnq nx q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* strong output, q fans out to six gates
xout   qb q vdd vss detector_inv wn=1.5 wp=3
.ends detector_dff

* Static master-slave flip-flop for the early and wide flags
.subckt detector_capture d clk q vdd vss
xck1 clk clkb vdd vss detector_inv wn=0.42 wp=0.84
xck2 clkb clki vdd vss detector_inv wn=0.42 wp=0.84

* master, open while clk is low
xmt1 d clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt1 d clki m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi1 m1 m2 vdd vss detector_inv wn=0.42 wp=0.84
xmf1 m2 m3 vdd vss detector_inv wn=0.42 wp=0.42
xmt2 m3 clki m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt2 m3 clkb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, open while clk is high
xmt3 m2 clki s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt3 m2 clkb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsi1 s1 q vdd vss detector_inv wn=0.5 wp=1
xsf1 q s3 vdd vss detector_inv wn=0.42 wp=0.42
xmt4 s3 clkb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt4 s3 clki s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends detector_capture

* ------------------------------------------------------------------------------
* Delay cell D
* ------------------------------------------------------------------------------
.subckt detector_delay in out vdd vss
xi1 in n1 vdd vss detector_inv wn=0.42 wp=0.84
* gate load sets D, about 200 ps at tt
xc1 vss n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi2 n1 out vdd vss detector_inv wn=0.5 wp=1
.ends detector_delay

* Window delay, about 150 ps beyond D
.subckt detector_window in out vdd vss
xi1 in n1 vdd vss detector_inv wn=0.42 wp=0.84
xi2 n1 n2 vdd vss detector_inv wn=0.42 wp=0.84
xi3 n2 n3 vdd vss detector_inv wn=0.42 wp=0.84
xi4 n3 out vdd vss detector_inv wn=0.42 wp=0.84
.ends detector_window

* ------------------------------------------------------------------------------
* Top level
* ------------------------------------------------------------------------------
.subckt detector refb fb sel inject_en pump_en isrc isnk vctl vbuf both early wide vdd vss

* Input gating, same gate on both sides
* agreed input load, nfet 1 / pfet 1
xga refb vdd an vdd vss detector_nand2 wn=1 wp=1
xgb fb sel bn vdd vss detector_nand2 wn=1 wp=1
* drives the flip-flop clock, the arbiter and about 12 fF of wiring; twice the
* first size keeps the arbiter's inputs sharp, whose slew sets its offset
xia an a vdd vss detector_inv wn=2 wp=4
xib bn b vdd vss detector_inv wn=2 wp=4

* Phase flip-flops
xffu a rstn up upq vdd vss detector_dff
xffd b rstn dn dnq vdd vss detector_dff

* Reset path
* both is taken from the flip-flops' inner nodes to keep the divider's sel
* clear short. inject_en low holds the flip-flops through rstn only, so both
* stays low and the divider keeps counting.
* series pfets of 4 um for a fast rising both
xrs1 upq dnq both vdd vss detector_nor2 wn=1 wp=4
xenb inject_en enb vdd vss detector_inv wn=0.5 wp=1
* reset waits one more cell D, so t_rst exceeds D at every corner
xrs2 both bothd vdd vss detector_delay
* rstn fans out to both flip-flops
xrs3 bothd enb rstn vdd vss detector_nor2 wn=2 wp=4

* Both polarities for the XOR gates
xupb up upb vdd vss detector_inv wn=0.5 wp=1
xdnb dn dnb vdd vss detector_inv wn=0.5 wp=1
xdlu up upd vdd vss detector_delay
xdld dn dnd vdd vss detector_delay
xudb upd updb vdd vss detector_inv wn=0.5 wp=1
xddb dnd dndb vdd vss detector_inv wn=0.5 wp=1

* XOR and AND stages
xxr1 up upb dnd dndb xor1 vdd vss detector_xor
xxr2 dn dnb upd updb xor2 vdd vss detector_xor
* 3 um pull-down so short pulses still pass
xan1 xor1 up pump_en and1n vdd vss detector_nand3
xan2 xor2 dn pump_en and2n vdd vss detector_nand3

* Up switch drive
* The last inverters favour the falling edge so that the turning-on PMOS
* conducts before its partner opens, which keeps isrc connected.
xuv1 and1n uv1 vdd vss detector_inv wn=0.5 wp=1
xuv2 uv1 gup_vctl vdd vss detector_inv wn=1 wp=0.84
xub1 and1n ub1 vdd vss detector_pass
xub2 ub1 gup_vbuf vdd vss detector_inv wn=1 wp=0.84

* Down switch drive, rising edge favoured for the NMOS pair
xdv1 and2n dv1 vdd vss detector_pass
xdv2 dv1 gdn_vctl vdd vss detector_inv wn=0.42 wp=2
xdb1 and2n db1 vdd vss detector_inv wn=0.5 wp=1
xdb2 db1 gdn_vbuf vdd vss detector_inv wn=0.42 wp=2

* Pump switches
* lvt pair, about 70 mV drop at 20 uA
xsu1 vctl gup_vctl isrc vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsu2 vbuf gup_vbuf isrc vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* lvt pair, 2 um for headroom at vctl 1.25 V and 1.71 V
xsd1 vctl gdn_vctl isnk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd2 vbuf gdn_vbuf isnk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Arbiter with metastability filter
* pfet of 2 um, q2 also charges the filter output
xar1 a q2 q1 vdd vss detector_nand2 wn=1 wp=2
xar2 b q1 q2 vdd vss detector_nand2 wn=1 wp=2
xmf1p f1 q1 q2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf1n f1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf2p f2 q2 q1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf2n f2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb1 f1 f1b vdd vss detector_inv wn=0.42 wp=0.84
xfb2 f1b first vdd vss detector_inv wn=0.42 wp=0.84
* dummy load on f2 to balance the latch
xfb3 f2 f2b vdd vss detector_inv wn=0.42 wp=0.84

* Flag capture
* Both flags are sampled on the delayed reset (bothd), which lets the arbiter
* settle first. The arbiter flips later, once sel has fallen and b follows,
* and that path is three gates longer.
xcap_e first bothd early vdd vss detector_capture

* Window flag
xor_w upb dnb anyup vdd vss detector_nand2 wn=0.5 wp=0.5
xdw1 anyup w1 vdd vss detector_delay
xdw2 w1 w2 vdd vss detector_window
xcap_w w2 bothd wide vdd vss detector_capture

.ends detector
