* ==============================================================================
* loop_filter_behavioural.spice  --  integrating capacitor with preset switch
* ==============================================================================
.subckt loop_filter_behavioural vctl preset vdd vss
+ cfilter=2.8p vpreset=1.25

cfilter vctl vss {cfilter}

* Preset switch, 1 kohm on
bpreset vctl vss i = 1m*u(v(preset,vss) - 0.9)*(v(vctl,vss) - {vpreset})
.ends loop_filter_behavioural
