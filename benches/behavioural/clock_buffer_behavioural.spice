* ==============================================================================
* clock_buffer_behavioural.spice  --  ideal driver behind 100 ohm
* ==============================================================================
.subckt clock_buffer_behavioural in out vdd vss
bdrive drive vss v = 0.5*v(vdd,vss)*(1 + tanh((v(in,vss) - 0.5*v(vdd,vss))/0.05))
rdrive drive out 100
.ends clock_buffer_behavioural
