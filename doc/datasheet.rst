.. ==============================================================================
.. datasheet.rst  --  presample-clock datasheet
.. ==============================================================================

=========================
presample-clock datasheet
=========================

1. Description
==============

presample-clock is a multiplying delay-locked loop on SKY130 that multiplies a 40 to
80 MHz reference by 8 and drives the 320 to 640 MHz sampling clock into a 0.5 pF clock
tree, from 1.8 V (±5%) between −40 and 125 °C. A five-stage current-starved ring runs at
eight times the reference. Its first stage is a 2:1 multiplexer that passes the
reference edge in place of the ring's eighth edge, so the ring's accumulated jitter is
cleared once every reference cycle.

The detector is the two-flip-flop phase-frequency detector with two XOR gates, two
matched delay cells D and two AND gates (XOR1 = UP ⊕ DN(D), XOR2 = UP(D) ⊕ DN,
AND1 = XOR1·UP, AND2 = XOR2·DN). At zero error both pump switches conduct for D, so
there is no dead zone. For an error e smaller than D the net pump time is 2e, and beyond
D the lagging switch stays off and the leading one conducts for |e| + D. The loop is
first order, e[k+1] = (1 − α)·e[k] with α = 2·K·Tref·Icp/C.

Every figure in this document comes from the schematic with junction areas and
estimated wire loads. No block has been drawn yet.

2. Blocks
=========

The blocks below are hand-written SPICE subcircuits in cells/, instantiated by
cells/mdll.spice.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Cell
     - Ports
     - Design
   * - ring
     - vctl band0 band1 band2 ref_in sel refb fb out vdd vss
     - V-to-I of a native NMOS on 20 kΩ and an lvt NMOS on 10 kΩ into one diode,
       2 pF of decoupling on each bias line. Stage 1 is a starved inverting mux whose
       two branches have their own starving pairs, with a make-before-break select
       and a pulse-width guard. Stages 2 to 5 are starved inverters. refb is ref_in
       through replicas of stages 4 and 5. Band capacitors of 11, 24 and 52 fF on
       every stage.
   * - detector
     - refb fb sel inject_en pump_en isrc isnk vctl vbuf both early wide vdd vss
     - Equal gating of both inputs, two resettable flip-flops, two delay cells D, two
       pass-gate XOR gates, two AND gates, current-steering pump switches to vctl or
       vbuf, arbiter captured by the reset pulse, window flag.
   * - charge_pump
     - vctl band0 band1 band2 trim0 … trim5 ibias isrc isnk vbuf vdd vss
     - Quarter-size replica of the ring's V-to-I, band-scaled mirror, cascoded source
       and sink, unity-gain buffer to vbuf, 6-bit signed trim DAC bleeding into vctl.
   * - loop_filter
     - vctl preset vdd vss
     - 2.8 pF of cap_mim_m3_1, preset switch to a kit-resistor divider at 0.697·vdd.
   * - divider
     - fb both inject_en sel div vdd vss
     - Ripple counter of falling fb edges, cleared on the first rising fb edge after
       every both. sel rises on the eighth falling edge, or on the first one after
       inject_en rises, and falls on both.
   * - bias
     - en ibias vdd vss
     - Beta multiplier on a kit poly resistor with start-up, 10 µA reference.
   * - clock_buffer
     - in out vdd vss
     - Four inverters at fan-out 4 into 0.5 pF.

3. Operation
============

The rising edge of the reference is the timing edge. At lock the ring's fb rises every
output period T0 = Tref/8. The divider raises sel on the falling fb edge just before the
eighth rising edge, the mux then passes refb, and the detector's reset pulse both clears
sel once both compared edges have arrived. The count is cleared on the next rising fb
edge, half an output period from the falling edges that it counts, so an early reference
cannot move a counting edge into the clear. The sequencer hands over with
the detector held in reset, raises inject_en on a falling reference edge and pump_en on
the next one, with the ring preset fast, so the loop acquires from the fast side.

The mux output may only fall while the pulse-width guard is high. The guard is stage 2's
output inverted through three skewed inverters, so it is high about two stage delays
after the mux output rose. A reference that arrives a quarter output cycle early is held
long enough for the ring's own pulse to reach stage 3 at full swing, and in steady
running the guard is high 254 to 318 ps before the compared edge at 640 MHz, so the
injected edge follows refb alone. The share β of a refb shift that reaches the mux
output must be at least 0.9 at 320 and 640 MHz (own row injection).

4. Results
==========

The results below are schematic figures at the typical corner (tt, 27 °C, 1.8 V)
from one whole ``signoff run signoff/presample_clock.toml`` by ``.ci/run`` on a clean
clone limited to two cores, each from the bench named in its row. The README gives the same run's figures over all three corners, and
signoff/pending lists the rows that are still open.

.. list-table::
   :header-rows: 1
   :widths: 30 18 16 36

   * - Figure
     - Value
     - Limit
     - Bench
   * - Lock error, cycles 88 to 103
     - 6.4 ps
     - ≤ 50 ps
     - loop (``make loop``)
   * - Output edges per reference cycle
     - 8 in each of 16
     - 8
     - loop
   * - Reference spur at 640 MHz
     - −44.4 dBc
     - ≤ −32 dBc
     - loop
   * - Power of the analog blocks at 640 MHz
     - 3.51 mW
     - ≤ 12 mW
     - loop
   * - Locked control voltage, band
     - 0.934 V, band 1
     - 0.7 to 1.25 V
     - loop
   * - Tuning range over all bands
     - 227 to 889 MHz
     - 320 to 640 MHz covered
     - ring (``make ring``)
   * - Least band overlap
     - 65%
     - ≥ 10%
     - ring
   * - Output duty cycle, 10 mismatch samples, 320 and 640 MHz
     - 47.7 to 52.1%
     - 45 to 55%
     - clock_out (``make clock-out``)
   * - Static phase error after trim, 10 samples, 40 and 80 MHz
     - 0.0 to 14.2 ps
     - ≤ 20 ps
     - detector (``make detector``)
   * - Static phase error before trim, same runs
     - 0.8 to 33.7 ps
     - reported
     - detector

The loop's 104 reference cycles at tt took 115 s of ngspice analysis time for the first
10 cycles and 1868 s for the whole run (ngspice ``rusage``), with the three loop runs
sharing two cores. With a core to itself on the design machine, a loop took 1252 s at ss and 1473 s
at ff. Two of the three runs in the CI run passed the 30 minutes at which the
specification's two-run form would replace the whole transistor run, and that form needs
the model, so the case is listed with the CI time. The whole CI run took 90 minutes on
two cores, most of it in the three loop runs and the detector bench's 30 samples.

The tuning curves are in plots/tuning_curves.png and the lock transient in
plots/lock_transient.png, both drawn by scripts/plots.py from the runs named above.

The charge pump was characterised on its own by the pump bench, in one run of
``signoff sim signoff/presample_clock.toml pump`` at the three corners on the
schematic, outside the CI run above. The table below gives its worst figures over
every band from 0.6 V to 50 mV above the simulated preset, with band 0's pump current
and trim current at the preset.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Corner
     - Preset
     - Up and down mismatch (≤ 5%)
     - vbuf − vctl (≤ 10 mV)
     - Icp, band 0
     - Trim at −32 and +31, band 0
   * - tt, 27 °C, 1.8 V
     - 1.255 V
     - 2.33%
     - 2.20 mV
     - 41.9 µA
     - −412 and +370 nA
   * - ss, 125 °C, 1.71 V
     - 1.193 V
     - 1.97%
     - 2.79 mV
     - 39.3 µA
     - −361 and +328 nA
   * - ff, −40 °C, 1.89 V
     - 1.319 V
     - 2.59%
     - 1.99 mV
     - 48.9 µA
     - −512 and +452 nA

The mismatch is largest in band 7 and the buffer offset in band 0 at every corner. The
sinks' unit is 7 to 12% larger than the sources' unit over the bands and corners, so
code −32 draws 10 to 15% more current than code +31 supplies.

4.1 Random jitter estimate
--------------------------

ngspice has no periodic noise analysis, so the random jitter is an estimate from simulated
sensitivities and device noise, not a measured jitter. model/noise_budget.py takes the
ring's impulse sensitivity function (ISF) at the mux output n1 and at n2 from 50 charge
kicks of 2 fC in one transient of the free-running ring, compared with the same run
unkicked. It holds every ring node at 24 points of one period and runs .noise of the
current into n1 and n2, device by device. Thermal noise is weighted by the square of the
ISF, and flicker and bias-line noise by the ISF itself, summed along the cycle and, for
the bias lines, over the five stages. The injection restores the reference phase every
reference cycle and the loop corrects the ring's frequency with α = 0.18, and both are
applied to every source through the loop's periodic response. The pump's net noise acts
for D (200 ps) each cycle, the trim current for the whole cycle, and vbuf is sampled onto
the pump outputs' 82 fF at every turn-on.

The parts below come from one run of the noise_budget bench (``make noise``) at tt, on
the schematic, with the ring in band 1 at 0.931 V (639.2 MHz). Parts add in power.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Source
     - Jitter, 10 kHz to 40 MHz
   * - Ring stages
     - 0.54 ps
   * - Ring V-to-I and bias lines
     - 2.23 ps
   * - Reference path (refb replicas and mux)
     - 0.19 ps
   * - Pump and trim into vctl
     - 0.28 ps
   * - vbuf sampled by the pump outputs
     - 0.25 ps
   * - Total, estimate (limit 8 ps, budget 5 ps)
     - 2.33 ps

The bias lines dominate because their flicker noise reaches every stage at once. The
loop removes it below its bandwidth, and the reset of the phase every reference cycle
limits what accumulates above it, which leaves the peak near 3 MHz in
plots/phase_noise.png. That plot is drawn by the script itself. In two further runs at
tt, kicks of 1 fC moved the total by 1% and 50 kicks on each node by 3%. The same bench
gives 1.66 ps at ss 125 °C 1.71 V (band 0, 1.002 V) and 1.67 ps at ff −40 °C 1.89 V
(band 5, 1.251 V). The reference source, the detector's gates and the clock buffer are
not in the estimate, and every plain stage is taken to carry the noise found at n2.

The ring bench also gives the drift margin m, the band steps against their bound
R − 2·m·f and the timing of the mux's pulse-width guard. The table below holds these
figures from one ``signoff sim`` run of the ring bench at each corner (schematic, no
mismatch). m is the largest frequency change over −40 to 125 °C at fixed vctl and band,
plus one count of the band search. The guard figures are the worst over the bench's 8
bands and 9 control voltages in free running, in ps and in stage delays (a tenth of
the output period). The release margin runs from the guard's rise to the mux output's
fall, and the lead from the guard's rise to the fb rise that the mux passes, negative
where the guard rises later and so times the mux output.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Drift margin m
     - 22.43%
     - 31.98%
     - 12.82%
   * - Least bound less step, share of f
     - −24.72%
     - −53.08%
     - 3.366%
   * - Guard release margin
     - 124.3 ps, 1.01
     - 173.3 ps, 1.12
     - 80.38 ps, 0.884
   * - Guard lead over fb
     - −81.9 ps, −0.728
     - −93.49 ps, −0.655
     - −82.07 ps, −0.982
   * - CPU time of the bench, of it the drift runs
     - 672 s, 225 s
     - 610 s, 296 s
     - 724 s, 298 s

The step rule is not met at tt and ss, as the failure note "Ring: band steps larger
than their drift bound" explains. The guard rises after the fb edge at every corner, so the release margin
holds little more than the mux's own fall delay.

The detector bench was rerun after the pulse-width guard moved to stage 2, once at each
corner without mismatch (``signoff sim signoff/presample_clock.toml detector --samples 0``,
schematic). These runs are not part of the CI run above. The injection share β is
one less the slope of the mux output's delay after refb against the skew, the guard's
lead is the time by which the guard rises ahead of refb at lock, and the margins are
D − t_on and t_rst − 30 ps − D. The figures are listed below for the 80 MHz and 40 MHz
references in that order.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt 27 °C 1.8 V
     - ss 125 °C 1.71 V
     - ff −40 °C 1.89 V
   * - Band
     - 2, 7
     - 0, 4
     - 4, 7
   * - Injection share β
     - 1.034, 1.007
     - 1.056, 1.015
     - 1.022, 1.019
   * - Guard's lead on refb
     - 301, 753 ps
     - 281, 712 ps
     - 326, 820 ps
   * - Error before trim
     - 6.8, 9.6 ps
     - 0.0, 2.2 ps
     - 0.2, 56.3 ps
   * - Error after trim
     - 0.2, 2.9 ps
     - 3.7, 2.2 ps
     - 0.2, 1.0 ps
   * - Trim step at the mux output
     - 1.75, 3.31 ps
     - 1.87, 3.66 ps
     - 1.70, 3.95 ps
   * - Trim range less error before trim
     - 47.4, 92.9 ps
     - 57.8, 111.2 ps
     - 52.4, 66.2 ps
   * - D, both channels
     - 208 ps
     - 290 to 291 ps
     - 159 to 160 ps
   * - t_rst
     - 408 to 411 ps
     - 552 to 555 ps
     - 319 to 328 ps
   * - t_on
     - 145 to 149 ps
     - 197 to 200 ps
     - 105 to 110 ps
   * - D − t_on, least
     - 58 ps
     - 90 ps
     - 49 ps
   * - t_rst − 30 ps − D, least
     - 170 ps
     - 231 ps
     - 129 ps
   * - CPU time of the run
     - 118 s
     - 101 s
     - 177 s

Two mismatch samples at each corner (``--samples 2``, of which five ran the earlier set of
six skews) gave an injection share of 100.0 to 101.9%, errors after trim of 0.1 to 10.4 ps,
errors before trim of 0.1 to 42.9 ps, a trim range at least 29.1 ps beyond the error
before trim, D − t_on of at least 36.4 ps and t_rst − 30 ps − D of at least 134 ps. At
ff the 40 MHz reference locks with 55 ps of detector error, so that run needs a further
fixture run for skews around lock, and mismatch runs need one where the arbiter's balance
falls outside the skews. The CPU times were taken with up to eight workers sharing the
machine.

Before the change, the same bench at tt gave trim steps of 0.45 ps at 80 MHz and 2.94 ps
at 40 MHz, because only part of a refb shift reached the mux output.

5. Verification
===============

The benches are command benches of the sign-off configuration. Each writes plain
ngspice decks around the corner's header and netlist, runs few ngspice processes and
changes points by alter, and prints its figures as name = number. The measurement code in scripts/measure.py and
scripts/tuning.py has its own tests in tests/.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - Content
   * - ring
     - The ring with the real detector, divider, clock buffer and 0.5 pF, 8 bands by 9
       control voltages from 0.7 V to the loop filter's simulated preset, relative
       gain K at every point, each band's frequency at the preset, step-to-reach ratios.
       The same process reruns every band at 0.7 V, mid-window and the top of the
       window at the two of −40, 27 and 125 °C that the corner does not hold, for the
       drift margin m and each band step against R − 2·m·f. Every grid point also
       gives the guard's rise, the mux output's fall and the fb rise ahead of it.
       Moving the temperature by option temp in the running process gave the same
       frequency to six digits as a deck started at that temperature (the ring with
       its next stages' input gates, band 0 at 1.0 V, tt, −40 and 125 °C).
   * - clock_out
     - Ring, buffer and 0.5 pF free running near 320 and 640 MHz, duty at the load,
       10 mismatch samples a corner.
   * - detector
     - Detector, pump, divider, loop filter, bias, clock buffer and the ring opened
       after stage 3, at 80 and 40 MHz. A bench driver places single ring edges
       through stages 4 and 5 against the reference, one burst of ring cycles for
       each comparison, at seven skews from −20 to 20 ps. One further run adds skews
       where mismatch puts the arbiter's balance beyond them or between two skews
       more than 7 ps apart, or where lock lies so far off that no skew is within
       10 ps of lock ± 20 ps. The lock point comes from a straight line fitted to
       the net charge per reference period, the trim step from the trim current at
       two operating points, the arbiter's balance point from early read at the
       next reference edge, and the error from the mux output. The trim search runs
       bit by bit on those figures. The injection share β is one less the slope of
       the mux output's delay after refb against the skew, over lock ± 20 ps. D,
       t_rst and t_on are read from the detector's own nets at the comparison
       nearest lock. Band and vctl come from the ring with its next stages' input
       gates.
   * - loop
     - Band search and start voltage on the ring with its next stages' input gates,
       then the whole MDLL for 104 reference cycles at
       80 MHz from the band state with the ring 3% fast, hand-over on the falling edges
       of cycles 2 and 3, a quarter-output-cycle early reference step at cycle 56,
       figures over cycles 88 to 103.
   * - pump
     - Four copies of the pump on one vctl, one for each state of the detector's
       switches, with isrc and isnk held on vctl or on the copy's own vbuf by
       zero-volt sources, bias cell and loop filter preset. vctl steps from 0.6 V to
       50 mV above the simulated preset in 20 mV levels of 2 µs in a transient run,
       for every band, and the trim current at codes −32 and +31 is read at the
       preset.

   * - noise_budget
     - Band and vctl for 640 MHz on the ring with its next stages' input gates, then
       the random jitter estimate of section 4.1. It has no row of its own, because
       the specification's row is the model bench's figure.

The vctl fixture of the detector bench is a measurement source that takes the place of
the loop capacitor's voltage so that the pump's charge can be integrated. It holds no
other analog node. Every clock and control input reaches the IP through a two-inverter
driver of kit devices. In the detector bench, inject_en is raised just before each
burst's last falling fb edge and dropped a quarter period after the comparison, so the
divider raises sel on that edge as it does on the eighth, without the seven idle ring
cycles in between. The transistor loop uses trap with a maximum step of 1/200 of the
output period (7.8 ps at 640 MHz), where the plan named 5 ps, to keep CI on two cores.
With the earlier shared-rail mux at tt, the change moved the lock error from 2.0 to
1.8 ps and left the spur at −30.2 dBc.

6. Open items
=============

signoff/pending lists every row that is not met and every part not built, with its
reason. At this revision the real-number model, the control logic and its flow, the
drawn detector and the four planted faults are not built, so the rows that depend on
them are open. A band that passes the band search's threshold by a small margin leaves
the loop locked near the top of the control window. At ff the search took band 5 at
662.5 MHz against a threshold of 659.2 MHz, and the loop locked at 1.254 V under a
1.319 V preset. The pump and buffer are characterised to 50 mV above the preset at
every corner, and the drift case is listed. CI takes 90 minutes on two cores, over the 30 minute aim and the
plan's 60, and is listed as ci_time.

With the guard taken from stage 2, a reference a quarter output cycle early is injected
in full, and the first falling fb edge after the injection then comes before the
divider's count clear has ended (by 331 ps at tt and 403 ps at ss, divider_clear bench,
no mismatch). The clear erases that count, so sel rises one edge late in the next cycle.
The path from the later compared edge to the end of the clear must fall under 340 ps at
640 MHz, and the case is listed as divider_clear_ss. The transistor loop at tt shows it.
The loop acquired without overshoot and held −10 ps, but after the quarter-cycle step
at cycle 56 vctl ran to 1.777 V and the loop ended with 9 output edges a reference
cycle (loop bench, schematic). The loop rows are listed as open for this reason, and the
results table above gives the run before the guard change.
