* ==============================================================================
* clock_buffer.spice  --  tapered inverter chain into the clock tree
* ==============================================================================

.subckt clock_buffer in out vdd vss

* ------------------------------------------------------------------------------
* Taper
* ------------------------------------------------------------------------------
* Fan-out of 4 from the agreed input inverter up to 0.5 pF. An even count keeps
* the polarity, and each stage's rise and fall errors cancel against the next.
xp1        a1 in vdd vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ agreed input load
xn1        a1 in vss vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ agreed input load
xp2        a2 a1 vdd vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58   ps=9.58   $ fan-out 4
xn2        a2 a1 vss vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ fan-out 4
xp3        a3 a2 vdd vdd  sky130_fd_pr__pfet_01v8 w=18  l=0.15 ad=5.22  as=5.22  pd=36.58  ps=36.58  $ fan-out 4
xn3        a3 a2 vss vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ fan-out 4
xp4        out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=72  l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 0.5 pF at fan-out 4
xn4        out a3 vss vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 ad=9.28  as=9.28  pd=64.58  ps=64.58  $ 0.5 pF at fan-out 4

.ends clock_buffer
