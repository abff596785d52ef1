* ==============================================================================
* charge_pump.spice  --  replica-mirrored cascode pump, buffer and trim
* ==============================================================================

.subckt charge_pump_inv in out vdd vss
xn          out      in       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum inverter
xp          out      in       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 2x for equal edges
.ends charge_pump_inv

.subckt charge_pump vctl band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 ibias isrc isnk vbuf vdd vss

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------
xinv_band0  band0    band0_b  vdd      vss      charge_pump_inv
xinv_band1  band1    band1_b  vdd      vss      charge_pump_inv
xinv_band2  band2    band2_b  vdd      vss      charge_pump_inv
xinv_trim0  trim0    trim0_b  vdd      vss      charge_pump_inv
xinv_trim1  trim1    trim1_b  vdd      vss      charge_pump_inv
xinv_trim2  trim2    trim2_b  vdd      vss      charge_pump_inv
xinv_trim3  trim3    trim3_b  vdd      vss      charge_pump_inv
xinv_trim4  trim4    trim4_b  vdd      vss      charge_pump_inv

* ------------------------------------------------------------------------------
* V-to-I replica
* ------------------------------------------------------------------------------
* A quarter of the ring's converter. Each leg's resistor is four of the ring's
* in series, so the legs run at the ring's current density.
xrep_nat    vgp      vctl     rep_src  vss      sky130_fd_pr__nfet_03v3_nvt  w=2.5 l=0.6 ad=0.725 as=0.725 pd=5.58 ps=5.58        $ ring's native / 4
xrep_res1   rep_src  rep_r1   vss               sky130_fd_pr__res_high_po    w=1 l=60                                             $ ring's 20 kohm
xrep_res2   rep_r1   rep_r2   vss               sky130_fd_pr__res_high_po    w=1 l=60
xrep_res3   rep_r2   rep_r3   vss               sky130_fd_pr__res_high_po    w=1 l=60
xrep_res4   rep_r3   vss      vss               sky130_fd_pr__res_high_po    w=1 l=60
xrep_lvt    vgp      vctl     rep_lsrc vss      sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ ring's offset leg / 4
xrep_lres1  rep_lsrc rep_l1   vss               sky130_fd_pr__res_high_po    w=1 l=30                                             $ ring's 10 kohm
xrep_lres2  rep_l1   rep_l2   vss               sky130_fd_pr__res_high_po    w=1 l=30
xrep_lres3  rep_l2   rep_l3   vss               sky130_fd_pr__res_high_po    w=1 l=30
xrep_lres4  rep_l3   vss      vss               sky130_fd_pr__res_high_po    w=1 l=30

* ------------------------------------------------------------------------------
* Band-coded mirror input
* ------------------------------------------------------------------------------
* The diode widens with the ring's stage capacitance, so Icp follows the ring
* frequency. Each leg is 30 um times its band capacitor over the 54 fF stage
* load, and must be changed together with the ring's band capacitors.
*
*   leg      capacitor   weight   width
*   base     54 fF       1        30
*   band0    11 fF       0.204    6.14
*   band1    24 fF       0.444    13.35
*   band2    52 fF       0.963    28.86
*
* Every device on vgp is 1 um long. At 0.35 um the mirror sat in weak inversion
* at ff and 125 C, where the outputs, at a larger drain voltage than the diode,
* carried twice the ratio of their widths, and the loop gain doubled.
xdiode_base vgp      vgp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58                $ long, so the ratio holds hot at ff
xdiode_b0   leg0     vgp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=6.14 l=1 ad=1.781 as=1.781 pd=12.86 ps=12.86          $ band0 weight
xdiode_b1   leg1     vgp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=13.35 l=1 ad=3.871 as=3.871 pd=27.28 ps=27.28         $ band1 weight
xdiode_b2   leg2     vgp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=28.86 l=1 ad=8.369 as=8.369 pd=58.3 ps=58.3           $ band2 weight
xswitch_b0  vgp      band0_b  leg0     vdd      sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ drop under 20 mV
xswitch_b1  vgp      band1_b  leg1     vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ scaled with its leg
xswitch_b2  vgp      band2_b  leg2     vdd      sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ scaled with its leg

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* Each cascode gate comes from a diode run at several times the output
* density, which leaves about 0.25 V across the bottom device. The bias
* branches take no current from the cascoded branches, so nothing can latch
* at zero current.
xvcn_src    vcn      vgp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=5.71 l=1 ad=1.656 as=1.656 pd=12 ps=12                $ Icp / 10
xvcn_diode  vcn      vcn      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ dense, Vgs plus Vdsat
xnref_src   nref     vgp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=5.71 l=1 ad=1.656 as=1.656 pd=12 ps=12                $ Icp / 10
xnref_diode nref     nref     vss      vss      sky130_fd_pr__nfet_01v8      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ sink density
xvcp_sink   vcp      nref     vss      vss      sky130_fd_pr__nfet_01v8      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ Icp / 10
xvcp_diode  vcp      vcp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ dense, Vsg plus Vdsat

* ------------------------------------------------------------------------------
* Up source
* ------------------------------------------------------------------------------
xsrc_out    src_mid  vgp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=57.14 l=1 ad=16.571 as=16.571 pd=114.86 ps=114.86     $ 20 uA at 640 MHz
xsrc_cas    isrc     vcp      src_mid  vdd      sky130_fd_pr__pfet_01v8_lvt  w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58        $ long against DIBL, wide for 1.71 V

* ------------------------------------------------------------------------------
* Down sink
* ------------------------------------------------------------------------------
* The copy branch repeats the up source device for device, and its NMOS
* diode is cascoded like the sink output, so the sink matches the source.
xcopy_out   copy_mid vgp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=57.14 l=1 ad=16.571 as=16.571 pd=114.86 ps=114.86     $ as xsrc_out
xcopy_cas   ngate    vcp      copy_mid vdd      sky130_fd_pr__pfet_01v8_lvt  w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58        $ as xsrc_cas
xnd_cas     ngate    vcn      nd_mid   vss      sky130_fd_pr__nfet_01v8      w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ as xsnk_cas
xnd_diode   nd_mid   ngate    vss      vss      sky130_fd_pr__nfet_01v8      w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ as xsnk_out
xsnk_cas    isnk     vcn      snk_mid  vss      sky130_fd_pr__nfet_01v8      w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ Vdsat about 0.15 V
xsnk_out    snk_mid  ngate    vss      vss      sky130_fd_pr__nfet_01v8      w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ Vdsat about 0.15 V

* ------------------------------------------------------------------------------
* vbuf follower
* ------------------------------------------------------------------------------
* Two-stage amplifier in unity gain. The output stage is class A, so its sink
* current must stay above the largest Icp (53 uA in band 0 at 1.32 V, ff and 125 C).
* The bias runs about 20% low with high resistors, and 60 uA then left the pull
* device 7 uA at the top of the window at ff and -40 C, too little to settle.
xbuf_tail   tail     ibias    vss      vss      sky130_fd_pr__nfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ 10 uA, copy of the bias diode
xbuf_inp    stage1   vctl     tail     vss      sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ lvt for tail headroom at 0.7 V
xbuf_inn    load     vbuf     tail     vss      sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ as xbuf_inp
xbuf_ld     load     load     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ sets the output stage density
xbuf_lp     stage1   load     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ as xbuf_ld
xbuf_pull   vbuf     stage1   vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58       $ 80 uA at the load density
xbuf_sink   vbuf     ibias    vss      vss      sky130_fd_pr__nfet_01v8      w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58           $ 80 uA
xbuf_rz     stage1   comp     vss               sky130_fd_pr__res_high_po    w=1 l=6                                              $ 2 kohm nulling resistor
xbuf_cc     comp     vbuf                       sky130_fd_pr__cap_mim_m3_1   w=15 l=15                                            $ 0.45 pF Miller

* ------------------------------------------------------------------------------
* Trim reference
* ------------------------------------------------------------------------------
* Mirrors of 1/20, 1/20 and 1/11 give a unit of about Icp / 3500, since the
* weak-inversion stages do not divide exactly by width. The first mirror is
* cascoded like the up source so that the ratio holds over vctl.
*
* Every unit chain and every trim bit is one device of its whole width, drawn
* as fingers of w=8. The kit divides its mismatch by sqrt(l*w*mult), so one
* device has the statistics of the same number of separate units. The models
* choose their bin by the total width and evaluate it at the finger width, so
* fingers narrower than the widest bin's 7 um give a different current per
* width from one bit to the next. m= is not used, because the kit's wrapper
* passes it to the mismatch term and not to the device. l=1.1 keeps a finger's
* gate area near the 8 um2 of the former w=2 l=4 unit, so the gate lines come
* up no slower.
xtrim_p1    trim_c1  vgp      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2.86 l=1 ad=0.829 as=0.829 pd=6.3 ps=6.3              $ Icp / 20
xtrim_c1    trim_n1  vcp      trim_c1  vdd      sky130_fd_pr__pfet_01v8_lvt  w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                $ as xsrc_cas
xtrim_n1    trim_n1  trim_n1  vss      vss      sky130_fd_pr__nfet_01v8      w=160 l=2 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6        $ first mirror, 20 units
xtrim_n2    trim_p2  trim_n1  vss      vss      sky130_fd_pr__nfet_01v8      w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58                $ Icp / 400
xtrim_p2    trim_p2  trim_p2  vdd      vdd      sky130_fd_pr__pfet_01v8      w=88 l=1.1 nf=11 ad=25.52 as=25.52 pd=182.4 ps=182.4     $ unit reference, 11 units

* The sinks' copy runs 8 units into a diode of 9, because at the preset the
* sinks' larger drain voltage gives them 5 to 10% more current per unit than
* the sources.
xtrim_p3    trim_n3  trim_p2  vdd      vdd      sky130_fd_pr__pfet_01v8      w=64 l=1.1 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6      $ copy for the sinks, 8 units
xtrim_n3    trim_n3  trim_n3  vss      vss      sky130_fd_pr__nfet_01v8      w=72 l=1.1 nf=9 ad=20.88 as=20.88 pd=149.2 ps=149.2      $ sink reference, 9 units

* ------------------------------------------------------------------------------
* Trim sources, positive codes
* ------------------------------------------------------------------------------
* The sign bit opens the common source switch, so positive codes use the
* sources only and negative codes the sinks only, and no large currents
* cancel around code 0. Switches are long to keep code 0 under 0.01 unit at
* 125 C.
xtsrc0      tsrc0    trim_p2  vdd      vdd      sky130_fd_pr__pfet_01v8      w=8 l=1.1 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ 1 unit
xtsrc1      tsrc1    trim_p2  vdd      vdd      sky130_fd_pr__pfet_01v8      w=16 l=1.1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16        $ 2 units in one device
xtsrc2      tsrc2    trim_p2  vdd      vdd      sky130_fd_pr__pfet_01v8      w=32 l=1.1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32        $ 4 units in one device
xtsrc3      tsrc3    trim_p2  vdd      vdd      sky130_fd_pr__pfet_01v8      w=64 l=1.1 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6      $ 8 units in one device
xtsrc4      tsrc4    trim_p2  vdd      vdd      sky130_fd_pr__pfet_01v8      w=128 l=1.1 nf=16 ad=37.12 as=37.12 pd=265.3 ps=265.3    $ 16 units in one device

* switches
xtsw_src0   tsrc_com trim0_b  tsrc0    vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsw_src1   tsrc_com trim1_b  tsrc1    vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsw_src2   tsrc_com trim2_b  tsrc2    vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsw_src3   tsrc_com trim3_b  tsrc3    vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsw_src4   tsrc_com trim4_b  tsrc4    vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsw_pos    vctl     trim5    tsrc_com vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ off for negative codes

* ------------------------------------------------------------------------------
* Trim sinks, negative codes
* ------------------------------------------------------------------------------
* A negative code sinks its inverted low bits plus one unit, which is the
* magnitude of the two's complement value. The switches of bits 2 to 4 widen
* with their current, so the larger bits keep their drain voltage and the
* carry steps stay within 5% of a unit at ff. They are off at code 0, behind
* xtsw_neg.

* switches
xtsw_neg    vctl     trim5    tsnk_com vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ on for negative codes
xtsw_snk0   tsnk_com trim0_b  tsnk0    vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsw_snk1   tsnk_com trim1_b  tsnk1    vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsw_snk2   tsnk_com trim2_b  tsnk2    vss      sky130_fd_pr__nfet_01v8      w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtsw_snk3   tsnk_com trim3_b  tsnk3    vss      sky130_fd_pr__nfet_01v8      w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtsw_snk4   tsnk_com trim4_b  tsnk4    vss      sky130_fd_pr__nfet_01v8      w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

xtsnk0      tsnk0    trim_n3  vss      vss      sky130_fd_pr__nfet_01v8      w=8 l=1.1 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ 1 unit
xtsnk1      tsnk1    trim_n3  vss      vss      sky130_fd_pr__nfet_01v8      w=16 l=1.1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16        $ 2 units in one device
xtsnk2      tsnk2    trim_n3  vss      vss      sky130_fd_pr__nfet_01v8      w=32 l=1.1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32        $ 4 units in one device
xtsnk3      tsnk3    trim_n3  vss      vss      sky130_fd_pr__nfet_01v8      w=64 l=1.1 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6      $ 8 units in one device
xtsnk4      tsnk4    trim_n3  vss      vss      sky130_fd_pr__nfet_01v8      w=128 l=1.1 nf=16 ad=37.12 as=37.12 pd=265.3 ps=265.3    $ 16 units in one device
xtsnk_one   tsnk_com trim_n3  vss      vss      sky130_fd_pr__nfet_01v8      w=8 l=1.1 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ the added unit of the magnitude

.ends charge_pump
