* ==============================================================================
* ring_behavioural.spice  --  behavioural starved ring with injection mux
* ==============================================================================

* Every stage slews its own node at a rate proportional to vctl, so the period
* scales exactly as 1/vctl and the relative gain K is 1/vctl. Each band code
* step adds 10% of stage capacitance.
.subckt ring_behavioural vctl band0 band1 band2 ref_in sel refb fb out vdd vss
+ slew=5.496 step=0.1

* Stage slew in V/ns, where 5.496 gives 640 MHz at vctl = 1.0 V
brate rate vss v = {slew}*v(vctl,vss)/(1 + {step}*(u(v(band0,vss)-0.9) + 2*u(v(band1,vss)-0.9)
+ + 4*u(v(band2,vss)-0.9)))

* Injection mux input
bmux mux vss v = v(fb,vss) + (v(refb,vss) - v(fb,vss))*0.5*(1 + tanh((v(sel,vss) - 0.9)/0.02))

* Ring stages 1 to 5
xstage1 mux s1 rate vss ring_behavioural_stage
xstage2 s1  s2 rate vss ring_behavioural_stage
xstage3 s2  s3 rate vss ring_behavioural_stage
xstage4 s3  s4 rate vss ring_behavioural_stage
xstage5 s4  fb rate vss ring_behavioural_stage

* Output tap, a copy of stage 5
xtap s4 out rate vss ring_behavioural_stage

* Reference replicas of stages 4 and 5
xreplica4 ref_in r4   rate vss ring_behavioural_stage
xreplica5 r4     refb rate vss ring_behavioural_stage
.ends ring_behavioural

* ------------------------------------------------------------------------------
* Starved inverter
* ------------------------------------------------------------------------------
* The node is a 10 fF cap slewed at v(rate) toward the opposite rail of a 1.8 V
* supply. The 50 mV tanh rounds the approach to the rail without a breakpoint,
* and the 1 Gohm leak only gives the node a DC path.
.subckt ring_behavioural_stage in out rate vss
bslew vss out i = 10u*v(rate,vss)*tanh((0.9 - 0.9*tanh((v(in,vss) - 0.9)/0.02) - v(out,vss))/0.05)
cnode out vss 10f
rleak out vss 1g
.ends ring_behavioural_stage
