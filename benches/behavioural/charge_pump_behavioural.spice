* ==============================================================================
* charge_pump_behavioural.spice  --  ideal pump currents, trim bleed and buffer
* ==============================================================================

* Icp follows vctl like the ring replica current and is divided by the band's
* stage capacitance ratio, so Tref*Icp*K stays constant over the bands.
.subckt charge_pump_behavioural vctl band0 band1 band2 trim0 trim1 trim2 trim3
+ trim4 trim5 ibias isrc isnk vbuf vdd vss
+ icp=20u vlock=1.0 unit=6n step=0.1

* Band code and signed trim
bcode code vss v = {step}*(u(v(band0,vss)-0.9) + 2*u(v(band1,vss)-0.9) + 4*u(v(band2,vss)-0.9))
btrim trim vss v = u(v(trim0,vss)-0.9) + 2*u(v(trim1,vss)-0.9) + 4*u(v(trim2,vss)-0.9)
+ + 8*u(v(trim3,vss)-0.9) + 16*u(v(trim4,vss)-0.9) - 32*u(v(trim5,vss)-0.9)

* Source and sink
bsource vdd isrc i = {icp}*v(vctl,vss)/{vlock}/(1 + v(code,vss))
bsink   isnk vss i = {icp}*v(vctl,vss)/{vlock}/(1 + v(code,vss))

* Trim bleed
bbleed vss vctl i = {unit}*v(trim,vss)*v(vctl,vss)/{vlock}/(1 + v(code,vss))

* Unity-gain buffer
ebuffer vbuf vss vctl vss 1
.ends charge_pump_behavioural
