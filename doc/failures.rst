Design failures
===============

We keep here every design failure met on the way, with its cause and the fix.
A failure that is still open says so and names the row or budget it misses.
Figures are from schematic simulations with the runs named beside them.

Clock generator
---------------

eq led phi1 by 80 ps
   eq and phi1 came from separate gate chains, so the eq fall and the phi1 rise
   drifted apart over corners. Both now start from one node (eq_n), and the weak
   eq pull-down sets the lead. With the tap equalisers on eq the pull-down is
   2 µm, and the clocks bench reads a lead of 10 to 13 ps at fast, 16 to 20 ps
   at tt and 25 to 30 ps at slow (schematic), inside the 50 ps that the
   review allows.

phi2d lagged phi2 by too little or too much
   A plain delay chain moved both edges of phi2d. Two skewed inverters now
   delay only the phi2d fall, which must trail phi2 by 30 to 100 ps. The
   clocks bench reads 36 ps at fast, 54 ps at tt and 86 ps at slow
   (schematic).

phi2 could close before SW_IN had opened
   phi2 rose from clk alone while phi1 was still falling at the slow corner.
   phi2 now waits for an unloaded copy of eq, which rises only after phi1b is
   back high, so sampling starts only once both halves of SW_IN are open.

The feedback plates moved after SW_IN had closed
   fbp and fbn were gated by phi1 after its driver, so the bottom plates of the
   sampling capacitors moved a gate delay into the integration phase. They
   became NOR gates on phi1_n beside the phi1 driver, and later moved to
   phi1_req_n (see the feedback entry under Integrator).

The phi1 rise gap is 0.42 ns at the slow corner
   The earlier feedback gates load phi1_req_n, so phi1 now rises 0.416 ns after
   phi2d falls at slow (clocks bench), against a 0.15 to 0.4 ns budget. T1 is
   still 4.98 ns, above its 4.6 ns budget. Open.

Bench traps in the clocks deck
   A ``>`` inside an ngspice control-block expression was read as an output
   redirection and wrote a stray file, and ``eq`` is an operator of the
   control language, so the net eq is read only as ``v(eq)``.

Sampler
-------

The bottom-plate short was nearly off at the slow corner
   A transmission gate at 0.6 V measured about 5 kΩ at slow, 1.08 V and
   −20 °C (sampling bench during the sampler's design, schematic). The short is now two NMOS halves whose gates are lifted from the
   boot capacitors of the two top switches, so their gate charge comes from
   vin and vdd and never from the floating bottom plates.

The bottom common mode settled about 90 mV high
   Each top switch leaves about 20 fC on its floating top plate at the phi2d
   fall, and the next phi1 turns it into bottom-plate charge (sampling bench
   during the sampler's design, schematic). A 31 fF capacitor
   from phi2db on each bottom plate now couples the opposite charge. It was
   sized at the typical corner with the first 4 µm feedback switches. With
   the 12 µm and 24 µm switches the sampling bench reads the bottom common
   mode 23 mV high at tt, 62 mV high at fast and 238 mV low at slow after the
   −0.8 V step. The 1 MΩ strings restore it with a time constant of about
   100 ns, far longer than a cycle. Open: it is to be replaced by a restoring
   path that does not depend on a matched capacitance.

The preset left the bottom plates off 0.6 V
   The gating switches of the 5 kΩ preset legs differed in on-resistance
   between the PMOS and the NMOS end. The PMOS is now 2.8 times the NMOS width,
   and the sampling bench reads 1.7 to 5.6 mV left over the corners, against a
   1 mV target. Open.

Sampler and reference power over budget
   The two 2 × 1 MΩ bottom strings and the boot and feedback drivers draw 58 to
   89 µW from the supply and 21.6 to 29.2 µW from the references over the
   corners (sampling bench, with the wider feedback switches), against 40 µW
   and 10 µW in the block budgets. The total power row still holds at the
   typical corner (214.7 µW). Open.

Integrator
----------

The +0.4 V density read 0.79 at the typical corner
   The first whole-modulator run at +0.4 V gave 203 ones in 256 (0.793, limit
   0.78). rhigh puts about 1.8 fF on each end of each 35 kΩ segment, so the
   three inner taps of R hold about 11 fF a side. In hold they followed the
   tracking C_SH tops, and at the next phi1 that input charge reached C1
   without its feedback, the same fault as the junction x of the design
   review. Equalisers on the three tap pairs, driven by eq like the one on x,
   brought the count to 198 (0.773). Halving the resistor width instead gave
   199. Both runs were the tb deck at tt with the fixes of the time-step
   failure below, outside CI.

The feedback came out 8 % weaker than the input
   With the taps equalised the count was still 198 at +0.4 V and 25 at
   −0.6 V (0.098, limit 0.095). Fitting the change of v1 over each phi1 in
   both runs gave a_in = 0.00300 and a_fb = 0.00277. The waveforms showed
   why: the fbp and fbn gates followed phi1, and the 4 µm PMOS bottom switch
   came within 50 mV of vrefp only 0.7 ns after SW_IN had closed, so the
   feedback was integrated for a shorter time than the input. The bottom switches are now
   12 µm (NMOS) and 24 µm (PMOS) with stronger local inverters, which gave a
   ratio of 1.07. fbp and fbn now start from phi1_req_n, two gates ahead of
   phi1, which gave 1.045 and counts of 195 and 29 (0.762 and 0.113). The
   fits and counts are from tb runs at tt outside CI with the loop nodes
   saved. With the feedback NOR gates widened to 10 µm the CI run reads 194
   and 30 (0.758 and 0.117), a gain about 2.5 % high.

The preset left v1 at 583 mV
   The gated divider's PMOS (4 µm) dropped 114 mV and its NMOS (2 µm) 80 mV,
   so the midpoint sat 17 mV low, read on the startup bench at tt. The PMOS is
   now 5.7 µm, 2.85 times the NMOS, as in the sampler's own preset.

SW_IN on-resistance over budget at the slow corner
   The 20 µm halves of SW_IN measure about 5 kΩ at slow, 1.08 V and −20 °C
   (a schematic figure from the integrator's design, not kept as a bench),
   against a budget of 1.4 kΩ (219 Ω at typical). The excess is 3.6 % of R and
   lowers α by about that much at the slow corner only. Open: the switch is to
   be bootstrapped or widened once the x-node capacitance budget is re-run.

Comparator
----------

The comparator kept its last decision against a 10 mV input
   The SR-latch NAND gates loaded the latch nodes directly, and their gate
   capacitance followed the stored state. Two inverters a side now keep the SR
   latch away from the regenerating nodes.

The trim array had 1.2 mV of offset at code 0
   A NAND drove each trim plate, so the impedance seen from the drain node
   depended on the sign bit (comparator bench, schematic). An inverter now
   drives every plate, whatever the sign, and the resolve bench reads the
   code 0 threshold at −0.01 mV at slow.

Whole modulator
---------------

The whole-modulator transient stopped with a too-small time step
   The tb deck stopped with "Timestep too small, trouble with node vdd" at
   1.855 µs, and at 2.055 µs once 100 pF of decoupling was added beside the
   macro.
   Every stop fell on a clk rise, at times that moved with the options
   (0.6 to 2.5 µs), and the time step had collapsed to 1e-20 s. Runs to
   2.9 µs at tt each changed one thing. trap integration, itl4 = 100,
   trtol = 1, looser abstol and vntol and a stiffer supply all stopped the
   same way. A maximum step of 0.1 ns completed, and so did rshunt = 1e12
   with gmin = 1e-11, with the same count of 203. The tb decks now set the
   0.1 ns maximum step and the configuration sets rshunt and gmin for every
   bench. The shunts add 0.6 pA a node, well under the leakage in the hold
   budget.
