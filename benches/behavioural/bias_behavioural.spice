* ==============================================================================
* bias_behavioural.spice  --  enabled bias gate voltage
* ==============================================================================
.subckt bias_behavioural en ibias vdd vss
+ vgate=0.75

bgate gate vss v = {vgate}*u(v(en,vss) - 0.9)
rgate gate ibias 10k
.ends bias_behavioural
