* ==============================================================================
* divider.spice  --  divide-by-8 counter and injection select
* ==============================================================================

* ------------------------------------------------------------------------------
* Gate library
* ------------------------------------------------------------------------------
.subckt divider_inv in out vdd vss wn=0.42 wp=0.84
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends divider_inv

.subckt divider_nand2 a b out vdd vss wn=0.84 wp=0.84
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends divider_nand2

.subckt divider_nand3 a b c out vdd vss wn=1.2 wp=0.84
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna out a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends divider_nand3

.subckt divider_nor2 a b out vdd vss wn=0.42 wp=1.68
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends divider_nor2

* Clocked pass gate, open while gate is high
.subckt divider_pass in out gate gateb vdd vss
xmn out gate in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp out gateb in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends divider_pass

* ------------------------------------------------------------------------------
* Counter flip-flop
* ------------------------------------------------------------------------------
* Rising-edge master-slave flip-flop with asynchronous clear. The master is
* forced as well as the slave, so q stays low when clear ends with clk high.
.subckt divider_dff d clk rst rstn q qb vdd vss
xck1 clk ckb vdd vss divider_inv
xck2 ckb cki vdd vss divider_inv

* master, open while clk is low, minimum sizes at 700 MHz
xpm1 d m1 ckb cki vdd vss divider_pass
xm2  m1 rstn m2 vdd vss divider_nand2
xm3  m2 m3 vdd vss divider_inv wn=0.42 wp=0.42
xpm2 m3 m1 cki ckb vdd vss divider_pass

* slave, open while clk is high
xps1 m2 s1 cki ckb vdd vss divider_pass
xs2  s1 rst q vdd vss divider_nor2
xs3  q s3 vdd vss divider_inv wn=0.42 wp=0.42
xps2 s3 s1 ckb cki vdd vss divider_pass
xqb  q qb vdd vss divider_inv
.ends divider_dff

* ------------------------------------------------------------------------------
* Top level
* ------------------------------------------------------------------------------
.subckt divider fb both inject_en sel div vdd vss

* Input and enables
* agreed fb load, nfet 0.65 / pfet 1
xfb fb fbn vdd vss divider_inv wn=0.65 wp=1
xenb inject_en enb vdd vss divider_inv

* Start flag clear
* A one-shot of about five gates on every rising edge of both. It clears
* the start flag only, never the count.
xbd1 both bd1 vdd vss divider_inv
xbd2 bd1 bd2 vdd vss divider_inv
xbd3 bd2 bd3 vdd vss divider_inv
xbd4 bd3 bd4 vdd vss divider_inv
xbd5 bd4 bd5 vdd vss divider_inv
xstartn both bd5 vdd startn vdd vss divider_nand3

* Clear pending, set by both
xpd1 bd1 pendingb pending vdd vss divider_nand2
xpd2 pending releasen pendingb vdd vss divider_nand2

* Pending latch, transparent while fb is low
* The count is cleared on the first rising fb edge after both, half an
* output period from any counting edge. A clear started by both itself
* erased the first falling edge after a quarter-cycle early injection.
* fbr is a new clock from fbn, which leaves the load on fb unchanged
xfr fbn fbr vdd vss divider_inv
xhp1 pending held fbn fbr vdd vss divider_pass
xhl1 held heldb vdd vss divider_inv
xhl2 heldb heldf vdd vss divider_inv wn=0.42 wp=0.42
xhp2 heldf held fbr fbn vdd vss divider_pass

* Count clear pulse, five gates from rising fb
* The latch is closed while fb is high, so a both that arrives after a
* rising edge waits for the next one and never makes a runt clear.
xfd1 fbr fd1 vdd vss divider_inv
xfd2 fd1 fd2 vdd vss divider_inv
xfd3 fd2 fd3 vdd vss divider_inv
xfd4 fd3 fd4 vdd vss divider_inv
xfd5 fd4 fd5 vdd vss divider_inv
xclrn fbr heldf fd5 pulsen vdd vss divider_nand3

* Count held at zero from inject_en until the first both
* Until the first clear the count is the free-running one. Held at zero,
* it cannot decode state 2 on the falling edge after the first injection,
* which would raise sel again while refb is still high.
xhold flag inject_en holdn vdd vss divider_nand2
xclr pulsen holdn clear vdd vss divider_nand2 wn=1.68 wp=1.68
xclrb clear clearn vdd vss divider_inv wn=0.84 wp=1.68

* Pending release
* Released two gates after fbr rather than by clearn, because a release on
* the slow fb edge reached the still open latch and cut the clear to a runt.
xrel heldf fd2 releasen vdd vss divider_nand2

* Ripple counter on falling edges of fb
* Each stage is clocked by the rising edge of the previous q, so the counter
* counts down. The clear only ever pulls q low and cannot clock a later stage.
xc0 qb0 fbn clear clearn q0 qb0 vdd vss divider_dff
xc1 qb1 q0 clear clearn q1 qb1 vdd vss divider_dff
xc2 qb2 q1 clear clearn q2 qb2 vdd vss divider_dff

* Start flag, set while inject_en is low
xfl1 inject_en flagb flag vdd vss divider_nand2
xfl2 startn flag flagb vdd vss divider_nand2

* Select decode
* State 2, because the first falling edge after the injection is counted
* before the clear. sel still rises on the seventh falling edge after it.
xall qb0 q1 qb2 alln vdd vss divider_nand3
xdsel alln flagb dsel vdd vss divider_nand2

* Select flip-flop
* The pass gates take fbn itself and one inverter, which saves a gate on the
* rising edge of sel so that it leads an early reference.
* drives four pass gates
xsk1 fbn sckb vdd vss divider_inv wn=0.65 wp=1.3
xsr both enb selrstn vdd vss divider_nor2
xspm1 dsel sm1 sckb fbn vdd vss divider_pass
xsm2 sm1 selrstn sm2 vdd vss divider_nand2
xsm3 sm2 sm3 vdd vss divider_inv wn=0.42 wp=0.42
xspm2 sm3 sm1 fbn sckb vdd vss divider_pass
xsps1 sm2 ss1 fbn sckb vdd vss divider_pass
xss3 sel ss3 vdd vss divider_inv wn=0.42 wp=0.42
xsps2 ss3 ss1 sckb fbn vdd vss divider_pass

* sel = not(ss1 or enb), with a wide pull-down on both
* The pull-down on both has no series pfet, which keeps the load on both
* small. It fights the pfets only until the slave feedback lifts ss1, which
* takes one inverter because the master is held in reset at the same time.
* 4 um series pfets drive the ring mux select and the detector gate
xmsp1 sp1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp2 sel ss1 sp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsn1 sel ss1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmsn2 sel enb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
* 3 um, twice the strength of the pfet stack
xmsn3 sel both vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Divided output
xdv1 q2 dv1 vdd vss divider_inv
xdv2 dv1 div vdd vss divider_inv wn=0.65 wp=1.3

* Wire load on sel, out to the ring
csel sel vss 5f
.ends divider
