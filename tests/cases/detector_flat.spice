* ==============================================================================
* detector_flat.spice  --  two input NANDs and their inverters, flat
* ==============================================================================
.subckt detector refb fb sel inject_en pump_en isrc isnk vctl vbuf both early wide vdd vss
X0 a an vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 an refb xga_mid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 vss bn b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 xgb_mid fb bn vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 an refb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 a an vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 vdd sel bn vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 xga_mid vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 vdd fb bn vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 an vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X10 vdd bn b vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X11 vss sel xgb_mid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X12 up a vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
Cw0 a an 6.7e-16
Cw1 a b 2.1e-16
Cw2 an refb 3.13e-16
Cw3 an vss 1.93e-15
Cw4 b up 8.2e-17
Cw5 bn fb 3.04e-16
Cw6 bn sel 4.1e-16
Cw7 fb refb 1.5e-17
Cw8 refb vdd 9.24e-16
Cw9 up xgb_mid 6.8e-17
Cw10 vss xga_mid 7.23e-16
.ends detector
