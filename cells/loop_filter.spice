* ==============================================================================
* loop_filter.spice  --  integrating MIM capacitor and vctl preset
* ==============================================================================

.subckt loop_filter vctl preset vdd vss

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------
* C = 2 K Tref Icp / alpha, alpha = 0.18, with K the relative ring gain that the
* ring bench measures. loop_cap is the only size to edit. Two equal plates of at
* most 30 um x 30 um hold up to 3.6 pF, so add plates beyond that.
* 3.2 pF rather than 2.8 pF, because the extracted detector's net pump time rises
* about 1.4 times faster than 2e near lock, which put the 320 MHz bandwidth at
* Tref/14.8 at ff on the model.
.param loop_cap  = 3.2e-12
.param cap_side  = {sqrt(loop_cap / 2e-15 / 2)}

xcap1     vctl     vss                        sky130_fd_pr__cap_mim_m3_1   w={cap_side} l={cap_side}                              $ half of loop_cap
xcap2     vctl     vss                        sky130_fd_pr__cap_mim_m3_1   w={cap_side} l={cap_side}                              $ half of loop_cap

* ------------------------------------------------------------------------------
* Preset control
* ------------------------------------------------------------------------------
xinv_n    preset_b preset   vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ minimum inverter
xinv_p    preset_b preset   vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26          $ 2x for equal edges

* ------------------------------------------------------------------------------
* Preset divider, 10 of 14 units
* ------------------------------------------------------------------------------
* The divider is switched at its top, so the tap falls to vss while preset is
* low. The preset switch then sees a negative Vgs from vctl and the divider
* draws only the header leakage.
xhead     head     preset_b vdd      vdd      sky130_fd_pr__pfet_01v8      w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58             $ l=0.3, as l=0.15 leaks 3 uA at 125 C
xtop1     head     top1     vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit, 0.87 kohm
xtop2     top1     top2     vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit
xtop3     top2     top3     vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit
xtop4     top3     tap      vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit
xbot1     tap      bot1     vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit
xbot2     bot1     bot2     vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit
xbot3     bot2     bot3     vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit
xbot4     bot3     bot4     vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit
xbot5     bot4     bot5     vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit
xbot6     bot5     bot6     vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit
xbot7     bot6     bot7     vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit
xbot8     bot7     bot8     vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit
xbot9     bot8     bot9     vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit
xbot10    bot9     vss      vss               sky130_fd_pr__res_high_po    w=2 l=4.4                                              $ unit

* ------------------------------------------------------------------------------
* Preset switch
* ------------------------------------------------------------------------------
xswitch   vctl     preset_b tap      vdd      sky130_fd_pr__pfet_01v8_lvt  w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58            $ 300 ohm, settles 3.2 pF in 100 ns

.ends loop_filter
