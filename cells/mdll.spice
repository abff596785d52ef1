* ==============================================================================
* mdll.spice  --  presample-clock top level
* ==============================================================================

.subckt mdll ref_in clk_out band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5
+ en inject_en pump_en skip preset early wide div vctl vdd vss

* ------------------------------------------------------------------------------
* Oscillator and output
* ------------------------------------------------------------------------------
xring   vctl band0 band1 band2 ref_in sel skip refb fb ring_out vdd vss  ring
xbuffer ring_out clk_out vdd vss                                    clock_buffer

* ------------------------------------------------------------------------------
* Detector, divider and pump
* ------------------------------------------------------------------------------
xdetector refb fb sel inject_en pump_en isrc isnk vctl vbuf both early wide vdd vss  detector
xdivider  fb both inject_en sel div vdd vss                                         divider
xpump     vctl band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 ibias isrc isnk vbuf vdd vss
+         charge_pump
xfilter   vctl preset vdd vss                                                       loop_filter
xbias     en ibias vdd vss                                                          bias

.ends mdll
