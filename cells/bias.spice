* ==============================================================================
* bias.spice  --  beta-multiplier current reference with start-up
* ==============================================================================

.subckt bias en ibias vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xen_n     en_b     en       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ minimum inverter
xen_p     en_b     en       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26          $ 2x for equal edges

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
xdiode    ibias    ibias    vss      vss      sky130_fd_pr__nfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ reference device, 10 uA
xbeta     pgate    ibias    deg      vss      sky130_fd_pr__nfet_01v8      w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ 4x diode
xdeg      deg      vss      vss               sky130_fd_pr__res_high_po    w=1 l=30                                               $ 10 kohm sets 10 uA
xmirror_a ibias    pgate    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ lvt for headroom, long for supply rejection
xmirror_b pgate    pgate    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ matches xmirror_a

* ------------------------------------------------------------------------------
* Disable clamps
* ------------------------------------------------------------------------------
xoff_p    pgate    en       vdd      vdd      sky130_fd_pr__pfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ mirror off
xoff_n    ibias    en_b     vss      vss      sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ ibias to vss

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* kick is held high by a weak pull-up until ibias turns the sense device on.
* The pull-up is gated by en_b so the cell draws nothing while disabled.
xkick_up  kick     en_b     vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ weak, about 0.1 uA
xkick_dn  kick     ibias    vss      vss      sky130_fd_pr__nfet_01v8      w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ sense, overpowers pull-up
xkick_off kick     en_b     vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ hold low while disabled
xkick     pgate    kick     vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42             $ pulls mirror gate down

.ends bias
