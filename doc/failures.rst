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
   The earlier feedback gates load phi1_req_n, so phi1 rose 0.416 ns after
   phi2d fell at slow (clocks bench), against a 0.15 to 0.4 ns budget. The
   phi1 start delay under Integrator below then widened the gap on purpose,
   and the gap budget was set again against T1 (doc/design_review.rst, L6).

The start delay left eq barely ahead of phi1
   The first phi1 start delay had weak devices in both of its inverters. Its
   slow edge reached eq and phi1 together, and eq opened only 0.4 ps (fast)
   to 2.9 ps (slow) before phi1 rose (clocks bench, schematic). The second
   inverter now has a sharp edge, the first alone sets the delay, and the eq
   pull-down is 3 µm. The clocks bench reads an eq lead of 17 ps (fast),
   23 ps (tt) and 34 ps (slow).

Zero-input power was 251.6 µW at tt
   The power row was read at +0.4 V only, and the power deck let ngspice take
   1 ns steps, which read about 1.8 µW low. At zero input the bitstream is the
   idle pattern, so the decision changes every cycle. With a 100 ps step and
   the decimator's input flop on dout, the power bench read 251.61 µW at zero
   input and 246.68 µW at +0.4 V (``signoff sim signoff/agatrickle.toml power
   --corner tt``, extracted core, commit d904bdc). A split of the supply by
   driven net in scratch runs of the same deck put the 4.9 µW difference in
   the feedback gating (+1.9 µW, where qp_n and qn_n switched a 10 µm PMOS
   each), the SR latch (+1.7 µW) and the output flop (+1.4 µW). The feedback
   NORs also hung 24 µm of gates on phi1_req_n every cycle.

   - Attempt 1 put a NAND of qp, clkbuf and phi1_req and an inverter driver
     on each side. The feedback then started two gates later and phi1
     earlier, so it reached 90 % only 74 ps before phi1 reached 10 % at tt,
     against 216 ps (clocks bench, scratch runs).
   - Attempt 2 also sized the phi1 request NAND down with its lighter load.
     phi1 moved back, but the feedback still led it by only 90 ps.
   - Attempt 3, kept, steers phi1_req_n to one side's inverter driver through
     a transmission gate gated by qp and qn, and sizes the request NAND's
     pull-ups down. The clocks bench reads the phases within 50 ps of before
     at every corner. The power bench reads 246.55 µW at zero input and
     243.16 µW at +0.4 V at tt (commit 9f26cd3). The feedback gating now
     draws 11.5 µW at either input, against 16.2 and 14.3 µW, and the SR
     latch 0.4 µW more for its larger load.
     In the clean-clone CI of 9f26cd3 every locked row holds. The model's
     peak SNDR with noise seed 1 moved from 58.16 to 57.60 dB at slow, but
     over seeds 1 to 8 the fits before and after read a mean of 58.54 and
     58.33 dB (0.5 dB standard deviation a seed), so the change lies within
     the seeds' spread.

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

The bottom common mode left its window in the loop
   The common_mode bench (256 cycles at +0.8 V, 0 V and −0.8 V at each
   corner, schematic) read the bottoms in track 55 mV low at tt and 0 V and
   54 mV high at slow at ±0.8 V. In track the tops are held by the source,
   so the bottoms' common mode sits on the whole 2 × 10 pF and keeps every
   bit of switch charge.

   * Attempt 1 let the bottoms meet a 2 × 20 kΩ midpoint with 1 pF through
     a transmission gate each, in track only. The same runs then read
     −32 mV (tt, 0 V), −40 mV (slow, 0 V) and +28 mV (slow, ±0.8 V), with
     v1 within 587.6 to 616.6 mV. The power row read 253.3 µW at tt once
     the core was extracted (clean-clone CI run), so the legs became
     2 × 40 kΩ. With those legs the runs read −37.4 mV (tt, 0 V) and
     +35.0 mV (slow, −0.8 V) on the extracted core.
   * Attempt 2 found the charge at its source. phi2db drove the boot gates
     and both 31 fF compensation capacitors and rose in about 0.7 ns at
     slow, so the top switches still conducted while fbp and fbn swung the
     bottoms, and the source traded charge with the tops. Which side gained
     depended on the input through body effect, so the bottoms settled near
     −36 mV at 0 V and +35 mV at +0.8 V (slow). The transmission gates of
     the anchor also measured tens of kilohms at 0.6 V at slow, and the
     anchor sat 43 mV from the bottoms at the end of track. phi2db now
     drives gates only, and the compensation capacitors hang on their own
     two-inverter driver, comp_drive. A 2 µm × 0.5 µm NMOS gate beside each
     capacitor adds charge that grows with vdd − Vt, as the top switch
     charge does. The anchor switches are single NMOS devices gated from
     the short's boot nodes. Intermediate steps were fitted from 52-cycle
     runs of a scratch deck, not kept. On the extracted core the
     common_mode bench now reads the bottoms within −2.5 to +6.4 mV (tt,
     +0.8 V), −2.6 to +6.5 mV (tt, −0.8 V), −10.8 to −7.7 mV (slow, 0 V),
     −4.7 to −1.5 mV (slow, +0.8 V), −4.8 to −1.4 mV (slow, −0.8 V), −0.5 to
     +12.4 mV (fast, 0 V), +0.5 to +15.8 mV (fast, +0.8 V) and −1.5 to
     +15.8 mV (fast, −0.8 V), and v1 within 583.0 to 601.9 mV. The power row
     reads 244.4 µW at tt (``signoff sim signoff/agatrickle.toml power
     --corner tt``). At tt and 0 V the run did not finish inside signoff's 30
     minutes while nine runs shared the cores. Run again alone, it reads
     the bottoms within −4.3 to +0.8 mV and v1 within 596.9 to 598.6 mV.
     Mended. The step bench now fits c = −0.86 ± 0.07 µV (tt),
     −1.83 ± 0.29 µV (slow) and −0.54 ± 0.05 µV (fast) on the nominal
     circuit (−0.28 ± 0.13 µV at tt before), loop offsets of −0.33, −1.19
     and −0.12 mV that the trim covers. Its cause was later found in the
     drawn integrator's tap lines (Integrator, below).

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

The feedback was still 3.7 % weaker than the input
   The step bench, the first with the feedback bits forced and v1 preloaded,
   read a_in/a_fb = 1.037 at tt and 1.050 at slow (first step runs,
   schematic, with the v1 preload of the slow runs partly lost as described
   below). Its waveforms at tt showed the C_SH bottoms reaching half their
   swing 70 ps after phi1 rose and settling with a tail of about 0.3 ns, so
   the feedback was integrated over 97.2 % of the time that the input was.
   fbp and fbn already start as early as the logic allows, two gates ahead
   of phi1, so phi1 now waits for the plates. Two skewed inverters in front
   of the eq_n gate delay only the start of phi1 (and of the eq opening).
   The step bench reads 1.014 at tt, 1.020 at slow and 1.009 at fast on the
   schematic, and 1.007, 0.997 and 1.006 on the extracted integrator, within
   the ±3 % budget. The price is T1, now 4.65 ns at slow
   and 4.77 ns at tt (clocks bench), against its 4.6 ns budget. The part
   that is left, about 1 %, is the top-plate capacitance against C_SH, which
   the bottom-plate feedback sees and the input does not.

The loop leaks three times faster than α
   The step bench fits β = 0.9905 at tt where 1 − α would be 0.9971. At
   SW_IN closing v1 loses 0.65 % of itself to the junction x and the SW_IN
   channel, whose differential charge eq and the tap equalisers clear in
   every hold (about 65 fF against 10 pF). The leak is the price of the R1
   equalisers. It is kept, and the model takes β from the step bench. On
   the extracted integrator the leak is 2.7 to 6.3 times α (The loop's DC
   gain was 0.16 to 0.37, below).

The preset left v1 at 583 mV
   The gated divider's PMOS (4 µm) dropped 114 mV and its NMOS (2 µm) 80 mV,
   so the midpoint sat 17 mV low, read on the startup bench at tt. The PMOS is
   now 5.7 µm, 2.85 times the NMOS, as in the sampler's own preset.

The preset left v1 high at low supply with bcs passives
   The NMOS gating switch of the divider is driven by vdd − vrefn and the
   PMOS by vrefp, so at 1.08 V the NMOS alone weakens and becomes a large
   share of the 2 kΩ legs. An operating point of the divider alone put the
   midpoint at 667.4 mV at ss_bcs and 639.7 mV at ff with 1.08 V, and the
   hold bench read v1 at 650.8 and 636.4 mV after the preset there (crossing
   runs). The switches are now 12 µm (PMOS) and 4.5 µm (NMOS), a few hundred
   ohms each, in the schematic and the layout together, and the divider's
   operating point stays within 595.4 to 610.6 mV over the corners and the
   crossings. The preset current rises from 152 to 173 µA at tt, during the
   preset only. On the extracted integrator v1 reads 595.7 mV (tt),
   581.8 mV (slow) and 595.8 mV (fast) after the preset (startup bench), and
   604.9 mV (ss_bcs) and 610.3 mV (fast at 1.08 V) in the hold crossing
   runs. At slow the 20 µm ties still measure about 5 kΩ near 0.6 V, so v1
   ends 18 mV under 0.6 V there after 16 cycles.

SW_IN on-resistance over budget at the slow corner
   The 20 µm halves of SW_IN measure about 5 kΩ at slow, 1.08 V and −20 °C
   (a schematic figure from the integrator's design, not kept as a bench),
   against a budget of 1.4 kΩ (219 Ω at typical). The excess is 3.6 % of R and
   lowers α by about that much at the slow corner only. Open: the switch is to
   be bootstrapped or widened once the x-node capacitance budget is re-run.

The nominal step fit read a fixed charge on the drawn integrator
   The step bench fitted c = −0.86 ± 0.07 µV at tt on the extracted
   integrator and −0.06 ± 0.04 µV on the schematic (``signoff sim
   signoff/agatrickle.toml step --corner tt`` and ``signoff sim
   signoff/agatrickle.toml step --corner tt --schematic``). The metal3 lines
   from the resistor ends and taps to their tracks cross the axis, so a p
   line and its n twin need two levels. The first drawing stacked them
   unevenly, and the sides' nets differed by up to 0.49 fF. The common-mode
   swing of the C_SH tops at the phi1 start, about −120 mV for 0.3 ns, then
   reached the two sides differently. Averaging the p/n capacitances of the
   extraction in a scratch netlist gave −0.04 µV. Each crossing pair now sits
   symmetrically about a pair that does not cross (at the top shp, rn2, x,
   rp2, shn from the bank up), every riser at an end has one length, and
   every track runs as far as its twin. The bench reads +0.012 ± 0.063 µV
   (tt), +0.43 ± 0.26 µV (slow) and +0.13 ± 0.05 µV (fast), extracted. At tt
   the +0.4 V count is 191 and power is 245.0 µW. Fast is still 2.9 standard
   errors from zero.
   After the feedback steering of the clock generator (commit 9f26cd3) the
   step bench reads −0.002 ± 0.066 µV (tt), +0.38 ± 0.25 µV (slow) and
   +0.054 ± 0.043 µV (fast), and step_fine at fast +0.055 ± 0.043 µV at
   reltol 1e-6, so every corner lies within 1.6 standard errors of zero and
   the item is closed. Which part of that change moved it was not isolated.

   - Attempt 1 used symmetric levels in the order shn, rp2, x, rn2, shp, the
     taps 3 between the taps 1, and risers of uneven length. It read
     +0.219 ± 0.066 µV at tt (same command, extracted).
   - Attempts 2 to 4 gave each track its twin's length, then equal risers
     within each pair, then equal risers at each end. They read −0.23, −0.26
     and −0.29 µV at tt, from a scratch deck of the zero-input mirror pair on
     the extracted netlist, not kept.
   - Attempt 5 swapped only the levels of the input pair and read −0.19 µV
     (same scratch deck). Swapping the tap 2 pair as well gave the drawing
     that was kept. The final order reads zero partly by cancellation, and
     other orders moved c at tt by about 0.3 µV.
   - A wider inverter on the gate of the sampler's PMOS feedback switch (NMOS
     3 µm to 6 and 9 µm), meant to shorten the common-mode swing, read −0.23
     and −0.28 µV against −0.26 µV (same scratch deck) and was not kept.

The loop's DC gain was 0.16 to 0.37
   The step fits of the extracted integrator give a DC gain a_in/(1 − β) of
   0.24 (tt), 0.16 (slow) and 0.37 (fast), against at least 0.6 at every
   corner. On the schematic the fit bench reads 0.304, 0.222 and 0.440
   (``signoff sim signoff/agatrickle.toml fit --corner C --schematic`` at
   3181caf). The equalisers return x and the resistor taps to the common mode
   in every hold, so at each phi1 start C1 gives up the charge that brings
   them back to v1. Three attempts missed, and the integrator is unchanged.

   * Attempt 1 put a transmission gate (10 µm NMOS on phi1, 10 µm PMOS on
     phi1b) between each C_SH top and R, and removed the x and tap
     equalisers with their local eq inverter. eq stayed a port with nothing
     on it inside. R and x then float in hold. The fit bench read a DC gain
     of 0.911 (tt), 0.873 (slow) and 0.970 (fast) on the schematic (same
     command). Power rose from 229.2 to 234.2 µW at tt (``signoff sim
     signoff/agatrickle.toml power --corner tt --schematic``, before and
     after), which would take the extracted core from 245.0 µW to about the
     250 µW limit. The same fits read a_in/a_fb = 3.54, 11.7 and 2.16. The
     tb bench at tt counted 189 ones at +0.4 V and 37 at
     −0.6 V, and the model with those fits 256 and 0, so model_agreement
     missed by 67 counts (``signoff sim signoff/agatrickle.toml tb --corner
     tt --schematic``).

     R and x keep, from one phi1 to the next, the charge of the top voltage
     they last saw, so part of each cycle's drive reaches C1 a cycle late.
     The fit deck alternates the decisions, and a late share m of the
     feedback then reads as a_fb − m. Scratch copies of the fit deck with a
     pseudo-random decision pattern (not kept) fitted a term for the previous
     decision and none for older ones:

     ========================  =====  =====  =====
     Figure                    tt     slow   fast
     ========================  =====  =====  =====
     a_in/(1 − β)              0.907  0.867  0.970
     feedback a cycle late     37 %   46 %   27 %
     a_in/(a_fb + m)           0.955  0.923  0.972
     ========================  =====  =====  =====

     The last line is the gain that a DC input sees. The tb counts agree
     with it at tt (189 and 37 against 192 and 32), and it is outside the
     ±3 % budget at tt and slow. Its cause was not found. The late share
     comes from the capacitance that floats on R and x. With A the part near
     the C_SH end and B the part near x, each weighted by its position along
     R, C1 receives a cycle late the charge of about A·B/(A + B), here about
     15 fF. The rhigh taps alone would keep about 3.6 fF of it with ideal
     switches.

   * Attempt 2 was attempt 1 with 4 µm halves, to shrink A. At slow the fit
     bench read a DC gain of 0.886 and a_in/a_fb = 4.32 (same command,
     scratch copy). Read from the fit's three drives, with a_in taken equal
     to a_fb, about 38 % of the feedback still came a cycle late, against
     46 % with 10 µm halves. Sizing does not remove it.

   * Attempt 3 kept the equalisers and shrank what they clear. With SW_IN at
     6 µm and the x equaliser at 1 µm the fit bench read 0.355 at slow, and
     with SW_IN at 2 µm 0.535, with a_in/a_fb = 1.035 and a_in 8 % lower
     (same command, scratch copies). On the first core the extraction added
     about 20 fF to what the equalisers clear at slow (a leak beyond a_in of
     0.0081, against 0.0060 on the schematic), so this route misses further
     once drawn.

   A repair that keeps the loop's form needs a change outside the
   integrator. The model and its fit can carry the late feedback term, and
   the fit deck then needs a decision pattern that does not alternate. One
   cycle of memory was enough above. A phase that connects R to the C_SH top
   ahead of SW_IN would also work, but the top carries the new feedback only
   from the phi1 start and R and x settle in several nanoseconds, so that
   phase would come out of T1.

Comparator
----------

The comparator kept its last decision against a 10 mV input
   The SR-latch NAND gates loaded the latch nodes directly, and their gate
   capacitance followed the stored state. Two inverters a side now keep the SR
   latch away from the regenerating nodes.

The drawn trim reached only ±13.6 mV
   The drawn comparator carries 6.4 fF of wiring on each drain node against
   the 2 fF estimate, so the same trim units moved the threshold less. The
   resolve bench at slow and 27 °C read ±13.6 mV at codes ±15 on the
   extraction, against 17.1 mV of untrimmed 3σ (σ 5.70 mV, CI trim bench)
   plus 4.1 mV of loop offset (make mc-loop).

   * Attempt 1 made the units 1.5 times larger, in the schematic and the
     layout together. The code ±15 thresholds rose only to 16.2 mV as the
     bench then measured them (17.3 mV settled), and a 1 mV overdrive no
     longer flipped the latch at 85 °C, code 15, because the bench decided
     before the drain nodes had settled (Benches, below). Taken back.
   * Attempt 2 kept the 1.5 times units and doubled the input pair's length
     (6u/0.4u, 2.4 µm² a device). A longer pair runs at a larger overdrive,
     so the same drain capacitance moves the threshold further, and its own
     offset falls by √2. Codes ±15 reached +22.57 and −22.59 mV, σ fell to
     4.53 mV and resolve read 1.29 ns (−20 °C) and 1.18 ns (85 °C), all on
     the extraction. The power row rose from 245.8 to 248.2 µW at tt and the
     step from code 3 to code 4 was 2.3 mV against an LSB of 1.4 mV, so it
     was replaced.
   * Attempt 3 keeps the first units and gives the pair 4u/0.6u (2.4 µm² a
     device), which puts less capacitance on the drain nodes. Codes ±15
     reach +21.87 and −22.00 mV at slow and 27 °C, against a target of
     19.0 mV (σ 4.96 mV over 40 samples, plus 4.1 mV). Resolve reads 1.39 ns
     (−20 °C) and 1.29 ns (85 °C), every one of the 40 samples trims within
     ±1.0 mV, and power at tt reads 246.1 µW.

   Gate-shift runs on the drawn comparator before the change put 5.0 mV of
   the σ in the pair's threshold mismatch and 2.5 mV in the latch NMOS.
   Runs, all on the extraction: ``signoff sim signoff/agatrickle.toml
   resolve --corner slow`` (with ``--at temp=27`` for the thresholds),
   ``signoff sim signoff/agatrickle.toml trim --corner slow --at temp=27
   --samples 40`` and ``signoff sim signoff/agatrickle.toml power --corner
   tt``. Mended.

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

Benches
-------

The step bench lost its v1 preload in the supply ramp
   The first step deck ramped the supply with v1 preloaded through .ic.
   While vdd was below v1, every PMOS whose gate still sat at 0 V conducted
   from the preloaded node, the preset ties among them. v1 kept 79 % of its
   100 mV at tt, 60 % at fast and none at slow in two of the four runs. The
   deck now starts with the supply, references and input up, takes its
   operating point with the preload held, and keeps rst_n high. The preload
   then holds to 0.1 mV.

reset restores the deck's own options
   ngspice reloads the netlist at reset, and with it the .option line that
   signoff writes (reltol = 1e-4). An ``option reltol=1e-5`` given before
   reset is lost, so the first step runs were at 1e-4. A run of a test
   circuit showed it (109 time points after reset against 489 before). The
   step runs now set the tolerance after every reset.

The nominal step fit read c = −1.0 µV
   The four runs of the fit were not mirror images of one another: every
   run started its bit pattern with the same decision, and the input run at
   +0.4 V had no −0.4 V partner. The fit then read c between −0.76 µV and
   −1.03 µV with a standard error of 0.2 µV. The runs are now two mirror
   pairs, with v1, the input and the bits negated, so a circuit without
   mismatch must fit c = 0.

The comparator bench decided before the drain nodes had settled
   The bench took its first decision 0.8 ns after the supply and trim
   ramps, while the drain nodes were still charging. On the comparator as
   drawn before the trim change, the code 15 threshold of that evaluation
   lay 0.21 mV under that of the next one (13.57 against 13.78 mV at slow
   and 27 °C, extracted, read by a scratch script on the netlists of the
   resolve run, not kept), and 1.1 to 1.4 mV under it with 1.5 times larger
   units. The clock now stays high for 5.75 ns after the ramps, about one
   reset phase of the running modulator. The first evaluation then reads
   13.80 mV, 0.04 mV from the second, and a wait 5 ns longer moves it by
   0.015 mV. On the schematic the codes ±15 moved from ±24.80 to ±24.93 mV
   and code 0 stayed at −0.01 mV (``signoff sim signoff/agatrickle.toml
   resolve --corner slow --at temp=27 --schematic``). The noise bench takes
   the same supply, clock and loads. The longer runs cost the trim bench
   about 147 s a sample (40 samples at slow, three at once).

The comparator benches spent most of each decision waiting
   Every decision ramped the supply, held the precharge for 5.75 ns with a
   20 ps maximum step and parsed the kit's models again at reset, so the
   trim bench took about 175 s of CPU a sample and the resolve bench about
   280 s a run. The deck now starts from the operating point of the
   precharge and evaluates at 0.5 ns, and every run sets its sources with
   alter. The floating tail reaches only about 0.38 V in a reset phase but
   0.65 V at the operating point, where the code 15 threshold read
   22.04 mV against 21.83 mV for a later evaluation (slow, 27 °C,
   extracted). Each process therefore runs one evaluation and reset first
   and starts every run's tail at that level, and the operating point holds
   qp high, the state the ramp left. A run fails if ngspice falls back to a
   transient operating point or the SR latch starts between its states.
   A decision now takes 1.16 s of CPU against 4.45 s, a trim sample 57 s
   against 179 s and a resolve run 122 s against 280 s. The thresholds at
   codes 0 and ±15 moved by at most one search step (19.5 µV), resolve by at
   most 2 ps, the four trim samples kept their offsets and codes, and the
   noise estimate reads 349.7 µV against 349.9 µV (``signoff sim
   signoff/agatrickle.toml resolve --corner slow --at temp=T``, ``trim
   --corner slow --at temp=27 --samples 4``, ``noise --corner slow
   --schematic``, extracted comparator except the noise run). The first
   evaluation reads 19.5 to 39 µV above the second, and exactly the
   second's values with the SR latch held in the other state, so the
   difference is the previous decision and not the precharge. Mended.

The step bench's comparator load did not match the comparator
   The input pair had become 4u/0.6u while the step bench still loaded v1
   with 6u/0.2u. The load now matches. At tt on the extracted integrator, c
   moved from +0.012 to +0.010 µV and a_in from 0.0025864 to 0.002583, and
   a_in/a_fb (0.99771) and hold_pct (0.348 %) did not change (``signoff sim
   signoff/agatrickle.toml step --corner tt``).

Continuous integration
----------------------

The clean-clone CI took far longer than 22 minutes
   Every whole-modulator transient is single-threaded, and with the kit's
   PSP model a Newton iteration of the whole modulator costs about 2.6 ms,
   so the run time follows the count of iterations. The first clean-clone run with
   the drawn cells (7b79c52) took 2860 s. Each 256-cycle tb run took 1500 to
   1700 s, the trim bench about 7000 s of CPU, and the drawn cells' runs
   started only after the modulator's.

   - Attempt 1 ran the two drawn cells' configurations side by side after
     the modulator's (the run of 7b79c52 above).
   - Attempt 2 cut the iterations. A scratch cut of the tb deck to 36
     cycles on the extracted core (tt, slow, fast) showed that a charge
     tolerance of 1e-13 C takes 1.7 to 1.8 times fewer iterations than the
     default and keeps v1 within 13 µV of a reltol 1e-5 run with every
     decision the same. 1e-12 C moved v1 by 4 mV and changed decisions, so
     the tb deck takes 1e-13 C and was compared once with tb_fine (README).
     The same tolerance moved the power figure by 1.9 µW, so the power deck
     keeps the default. The hold deck runs the preset at the default
     tolerance, which halves its time and moved drift_pct at slow from 0.336
     to 0.329 %. The comparator benches start from the precharge operating
     point (Benches). With the three configurations side by side and the
     drawn cells at a lower priority, the run of 09fd661 took 1600 s, and the
     integrator's step runs, short of CPU until the tb runs ended, finished
     264 s after the modulator's configuration.
   - Attempt 3 ran the integrator at full priority. The run of 14af417 took
     1456 s. The three configurations used 10553 s of CPU, so on eight cores
     the run cannot end before about 1320 s even with no core idle, and the
     modulator's tb runs and planted fault took 1438 s with the cores
     shared. A second run of the same code (2f14711) took 1306 s with 9458 s
     of CPU, so the target is met in some runs and not in others. It was
     listed in signoff/pending as ci_time.

   The CI budget is now 30 minutes on the slower machine, kept in CPU seconds
   of one run. With the model's rows, the decimator and its flow and the
   model fault added, the clean-clone run of 0b4d9e9 took 1638 s with
   10249 s of CPU, within 30 minutes but not within 22. A second run, of
   37dbe98 (documents only changed), took 1803 s with 11232 s of CPU on the same
   machine (each bench from 17 % less to 16 % more, 10 % more in all), and a
   third, of d08f805, took 1621 s with 9935 s of CPU, so 30 minutes are met
   only in some runs. The machine is busy on every core for most of the run, so
   only less CPU shortens it. The largest items are the four tb benches
   (about 4800 s), the 40 trim samples (about 2600 s) and the planted
   faults (about 700 s). The tb bench runs the
   model on its own transistor run, and the fit that it starts beside that
   run costs 73 CPU s at tt. Every run's CPU seconds are now in its log and
   in make times (README, Run times).

   Where the tb run's time goes was read once with ``rusage all`` on the
   netlists of that CI run, run alone with ngspice outside signoff. At tt the
   run took 767 CPU s for 55140 accepted and 14201 rejected time points and
   261433 iterations, and 90 % of it went to loading the devices (the PSP
   models), 6 % to factoring. About 4.7 iterations a point and a rejected
   point for every four accepted come from the clock and latch edges of 274
   cycles. Raising the 0.1 ns maximum step to 0.2 ns and 0.5 ns cut the run
   to 695 and 676 CPU s (40024 accepted points at 0.5 ns) with the same 256
   decisions at tt. At 0.5 ns fast and −0.6 V at tt kept every decision too,
   but slow counted 192 ones against 191, one decision apart, so the step
   moves the count and stays at 0.1 ns. In CI, with every core busy, the
   whole tb bench (this run, the fit beside it and the model after it)
   takes about 1100 CPU s.

The clean-clone CI met 30 minutes in only some runs
   The runs of 0b4d9e9, 37dbe98 and d08f805 took 1638, 1803 and 1621 s.
   Their folders show how the cores were shared: signoff starts the rows'
   runs in the order of the rows, eight at a time, so the three sndr runs,
   the four tb runs and power start together, and startup, hold, resolve,
   the 40 trim samples, logic and the flow queue on the cores that the tb
   runs leave. In the run of d08f805 the tb runs ended at 976 to 1045 s,
   the last trim sample at 1143 s and the flow, last in the queue, at
   1300 s. The planted faults then ran one after another for 291 s. The
   rows therefore ended when the work beside the tb runs ended, not with the
   tb runs. Two costs stood out there, the trim bench (2601 CPU s) and the loop fit,
   which runs ten times (tb at four runs, sndr and the model fault at three
   corners each) and took 142 s alone at tt on the extracted integrator,
   not the 73 s recorded before.

   - Each comparator decision now ends 0.5 ns after a read inverter of the
     latch passes 90 % of vdd (ngspice's stop when, then resume), or at the
     old 3.5 ns if none does. A sample's decisions are kept, so that the
     trimmed-threshold searches take the zero-input decisions from the code
     search and halve only the side that decision names, which is the path
     the full bisection took. On samples 1 to 4 (slow, 27 °C, extracted
     comparator) every figure is the same as in CI, with 34 runs a sample
     against 38; side by side on samples 1 and 2 the old bench took 55 to
     60 CPU s a sample and the new one 41 to 42 s. The resolve bench at slow
     and −20 °C reads the same thresholds, resolve time and kickback
     (``signoff sim signoff/agatrickle.toml trim --corner slow --at temp=27
     --samples 4``, ``resolve --corner slow --at temp=-20``).
   - The fit deck takes the tb deck's charge tolerance, 1e-13 C. Run alone
     with ngspice on the netlists of the CI of d08f805 it took 73 to 78 CPU s
     against about 142 s. Against the step bench (reltol 1e-5, twelve
     cycles, run at tt and slow) a_in moved by 0.01 % and 0.05 %, 1 − β by
     0.8 % and 2.0 % (0.2 % and 0.5 % at the default tolerance) and c by
     0.17 and 0.33 µV, within two standard errors. At slow the sndr bench
     then read 58.16 dB against 57.58 dB and a dead zone of ±3.32 mV against
     ±3.66 mV, since c moved from 0.35 to 0.76 µV within its error of
     0.4 µV (``signoff sim signoff/agatrickle.toml sndr --corner slow``).
   - A 0.2 ns maximum step in the tb deck was tried again at slow, fast and
     −0.6 V at tt (ngspice alone on the CI netlists of d08f805): 705 to
     752 CPU s with the same counts, but at slow two pairs of neighbouring
     decisions (cycles 110 and 111, 185 and 186) traded places. It was not
     taken, because it moves decisions and saves about 9 %.

   The clean-clone run of 3b44f3b, which holds the first two changes, took
   1328 s with 8320 s of CPU, against 1621 s and 9935 s for d08f805. The 40
   trim samples took 1719 CPU s against 2601 s, with every sample's figures
   the same, the three sndr runs 136 to 143 s against 190 to 199 s, and the
   planted faults 184 s of wall time against 291 s. The two resolve runs,
   whose threshold searches end early too, read 111 and 112 CPU s against
   106 and 97 s; run alone at −20 °C the new bench took 84 s, and where
   their time went under load was not read. The tb runs ended at 915
   to 979 s, and the flow, last in the queue, ended the rows at 1116 s. Every
   row passed, and peak SNDR now reads 60.22, 58.16 and 60.71 dB (tt, slow,
   fast), from the refitted loop parameters. Mended, and ci_time left
   signoff/pending.

   A second run of the same code (442ce8e, documents only changed) took
   1500 s with 9240 s of CPU. Its tb runs took 1045 to 1066 s, the flow
   ended the rows at 1233 s and the faults took 231 s, so runs of the same
   code differ by about 13 % on this machine. The faults run at most two
   corners of a fault at a time, so the hold runs of resistor_after_switch
   set their 231 s. The hold deck's preset and the startup deck therefore
   take the tb deck's charge tolerance too. Run alone, hold took 63 to 69
   CPU s at tt, slow and fast against 93 and 102 s for the old deck at tt
   and slow, and drift_pct moved from 0.456, 0.256 and 0.540 % to 0.465,
   0.223 and 0.573 %. startup kept one boot cycle and v1 at release within
   0.01 mV. The planted resistor_after_switch still reads 7.33 % at slow
   (``signoff sim signoff/agatrickle.toml hold --corner C``, ``startup
   --corner C``, ``signoff run signoff/agatrickle.toml --only faults``,
   stopped once the faults had run).
   The clean-clone run of d8e2750 took 1402 s with 8817 s of CPU, every
   row passed and every planted fault was caught, with hold_drift at
   0.465, 0.223 and 0.573 % and the faults done in 186 s.
