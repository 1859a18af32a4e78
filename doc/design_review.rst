Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
requirements and working concrete cases through the ideal loop. A second review
of the same plan later added three cases (C1 to C3). The table keeps each
finding with its failing case, its severity, what was done and the test or run
that covers it. The figures quoted in the failing cases are the reviewers'
hand estimates, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The junction x between R and SW_IN charges towards vin during hold and
       hands k·(vin − v1) to C1 at the next phi1 (k = Cx/C1 ≈ 7·10⁻⁴). That is
       signal without feedback, and the density at +0.4 V would move to about
       0.80 at typical.
     - serious
     - Equaliser transmission gate between x+ and x− in the integrator, closed
       whenever SW_IN is open. The clock generator drops eq one gate delay
       before phi1 rises (at most 50 ps) and raises it after phi1 falls. The
       first whole-modulator runs showed that the three inner taps of R carry
       the same fault, so they have equalisers on eq too (Design failures,
       Integrator).
     - tb rows ones_density (every corner) and ones_density_negative; clocks
       bench eq_lead_ps; junction areas and rhigh capacitance are in the
       schematic.
   * - R2
     - C1 starts at 0 V and reaches the 0.6 V common mode only through R, over
       hundreds of cycles. The NMOS input pair stays off and the first
       hundred decisions are lost.
     - serious
     - rst_n preset: phi1 held low, eq held high, and v1±, x± tied to 0.6 V
       through a gated 2 × 2 kΩ divider in the integrator. The sampler ties
       its bottom plates to 0.6 V with its own gated path. Benches hold
       rst_n low for 16 cycles and count from its release.
     - startup row (boot_cycles, v1_cm_mv at release); hold prints v1_cm_mv.
   * - R3
     - Comparator noise is shaped by the loop rather than passed with unit
       gain, and is 26 times larger in band power at slow than an input
       noise of the same size.
     - serious
     - Budget of 0.5 mV a decision at slow. The model adds comparator noise to
       v1 before each decision.
     - peak_sndr row, pending until the model is built.
   * - R4
     - A fixed differential charge per cycle on C1 becomes a modulator offset
       of c/α, 470 times larger at slow, and can use up the trim range.
     - serious
     - SW_IN halves are identical devices on both sides (matched in layout on
       the array axis). The hold bench prints the fixed part of the drift
       apart from the decision-dependent part.
     - hold (drift_fixed_uv); the fit of c in the model, pending.
   * - R5
     - The α low end ignored the rhigh temperature coefficient at −20 °C, and
       the simulator's default tolerance is larger than the hold budget.
     - serious
     - α range 0.0021 to 0.0059. The hold deck runs at reltol 1e-5, and the tb
       count was compared at reltol 1e-4 and 1e-5 once (Design failures,
       Whole modulator).
     - hold_drift at every corner; the recorded tolerance comparison.
   * - R6
     - A 2.0 mV trim step leaves no room for the ±1.0 mV stretch goal.
     - moderate
     - Trim step near 1.6 mV at slow and 27 °C, range ±24 mV; input devices of
       at least 1.2 µm² each.
     - trimmed_offset and its stretch row, 40 samples.
   * - R7
     - The sampling τ of 1 ns cannot close with a 20 µm switch and the 50 Ω
       source, and is not needed.
     - moderate
     - τ ≤ 1.5 ns with the 50 Ω source, W about 20 µm kept.
     - sampling bench (tau_ns); tb.
   * - R8
     - The power reserve was 70 µW on paper but 20 to 60 µW once the clock
       wires across the MIM field are counted.
     - moderate
     - Clock generator budget 120 µW with 30 fF wire loads on each clock net.
     - power row at typical.
   * - C1
     - A 64-cycle closed-loop fit cannot separate the leak β from noise and
       tolerance: v1 moves by only a few millivolts, and a constant input
       cannot be told apart from c.
     - serious
     - Not built yet. The fit is to run on an integrator block bench with
       forced feedback bits, v1 preloaded to +100 mV and −100 mV for β, and
       two input values to separate a_in from c.
     - signoff/pending (model rows).
   * - C2
     - The resolve bench ran at trim code 0 and one polarity only, while a
       part trimmed to full scale carries up to 50 % more capacitance on one
       drain node and resolves later.
     - moderate
     - The resolve bench finds the threshold at codes 0, +15 and −15, applies
       1 mV above and below it, and prints the slowest time.
     - resolve_time at slow, −20 and 85 °C.
   * - C3
     - The timing from the macro's dout to the decimator is undefined, so the
       decimator's hold check can pass while din changes around its capture
       edge.
     - serious
     - The decimator registers din on the falling clk edge, and its flow
       constrains din 0.173 to 0.455 ns after the clk rise, the clk-to-dout
       range that the clocks bench measures at fast (1.32 V, −20 °C) and
       slow. OpenSTA on the routed block with its extracted parasitics read
       4.64 to 4.75 ns of setup slack and 4.77 to 5.00 ns of hold slack on
       din over the two corners.
     - clocks bench (clk_to_dout_min_ps, clk_to_dout_max_ps); flow bench
       (decimator_setup, decimator_hold).

Review of the first landing
---------------------------

The first landing was read against the requirements with two extra tb runs
that saved the loop nodes, and the plan was then reviewed again. Figures below
name the schematic or the extracted layout and the bench that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - L1, V1
     - The C_SH bottoms float in track, so only switch charge against the
       1 MΩ strings sets their common mode, and full scale was never read.
     - moderate
     - The common_mode bench read the bottoms 55 mV low at tt and 0 V, and
       54 mV high at slow and ±0.8 V (schematic). The bottoms are now anchored
       in track to a 2 × 20 kΩ midpoint with 1 pF. The bottoms still read
       −32 mV (tt, 0 V), −40 mV (slow, 0 V) and +28 mV (slow, ±0.8 V), and v1
       stays within 587.6 to 616.6 mV over 256 cycles. The power row then
       read 253.3 µW at tt on the extracted core, so the legs are now
       2 × 40 kΩ, with which the bottoms read −37.4 mV (tt, 0 V) and
       +35.0 mV (slow, −0.8 V). The compensation capacitors now have their
       own driver off phi2db, and the anchor switches are NMOS devices gated
       from the short's boot nodes (Design failures, Sampler). All nine runs
       then read the bottoms within −10.8 to +15.8 mV and v1 within 583.0 to
       601.9 mV on the extracted core. Mended.
     - common_mode bench at three inputs and three corners; resolve at
       587 mV (1.144 ns) and 617 mV (1.087 ns), slow, −20 °C, schematic.
   * - L2, V2
     - A patch to a drawn cell's schematic no longer reaches the simulation,
       and a copy may keep the GDS built before the patch.
     - serious
     - Both faults on the integrator patch what the extraction sees and
       rebuild with make layout. Moving R after SW_IN reads hold_drift
       6.21 % at slow against 0.21 % clean (hold bench, extracted integrator,
       on a patched copy).
     - [[fault]] resistor_after_switch (spec:hold_drift) and
       c1_unit_wrong_side (lvs).
   * - L3
     - Route loads between blocks vanish once a block is drawn.
     - moderate
     - The route estimates (v1, qp, qn and the clock nets) are in the top
       netlist, and the clocks, comparator and step benches carry the same.
     - tb, hold, power on the extracted core.
   * - L4
     - Magic's MIM generator refuses sides over 30 µm.
     - serious for layout
     - C1 is eight 28.8 µm units a side, in the schematic and the layout.
     - LVS of the integrator.
   * - L5
     - The comparator noise was not estimated.
     - moderate
     - The noise bench estimates 410 µV (tt), 302 µV (slow) and 555 µV (fast)
       a decision from .noise at the evaluation operating point (schematic).
       It is an estimate, inside the 0.5 mV budget at slow.
     - noise bench; the model, pending.
   * - L6
     - The feedback is integrated for less time than the input.
     - moderate
     - The step bench read a_in/a_fb = 1.037 at tt and 1.050 at slow. phi1
       now starts after the feedback plates (Design failures, Integrator).
       The step bench reads 1.014, 1.020 and 1.009 on the schematic and
       1.007, 0.997 and 1.006 on the extracted integrator (tt, slow, fast).
       The phi1 rise gap is 0.48 ns at tt and 0.73 ns at slow, so its budget
       is now set by T1 alone (≥ 4.6 ns, 4.65 ns at slow).
     - step bench at every corner and crossing; clocks bench.
   * - V3
     - CI time was about twice the first count.
     - serious
     - Presets are 16 cycles in every whole-modulator bench, and hold
       measures 12 cycles. The loop-offset mismatch run is make mc-loop.
       The tb deck loosens the charge tolerance (compared with tb_fine),
       hold runs its preset at the default tolerance, the comparator benches
       start from the precharge operating point, and make signoff runs the
       three configurations side by side.
     - the CI log (make times).
   * - V4
     - The hold window cannot measure the loop's fixed charge.
     - moderate
     - The step bench fits c from whole-cycle samples over two mirror pairs
       of runs. With the integrator's crossing tap lines drawn symmetrically,
       the nominal fit reads +0.010 ± 0.063 µV (tt), +0.43 ± 0.26 µV (slow)
       and +0.13 ± 0.05 µV (fast), extracted (clean-clone CI of 09fd661).
       Under mismatch (make mc-loop, 8 samples, slow, extracted integrator of
       09fd661) c runs from −2.84 to +8.60 µV (σ 3.79 µV) and c/α from −1.89
       to +5.75 mV, against a 2 µV budget. The trim must cover it. Samples 1
       and 2, repeated at reltol 1e-6 in one process with the same draw, read
       c = 3.061 ± 0.281 and 1.856 ± 0.281 µV against 3.048 ± 0.288 and
       1.832 ± 0.284 µV at 1e-5, so the figures are not the tolerance's.
     - make mc-loop; step_fine bench.
   * - V5
     - The trim range may not hold the comparator's 3σ plus the loop offset.
     - moderate
     - On the extracted comparator the codes ±15 reached only ±13.6 mV at
       slow and 27 °C, against 17.1 mV (3σ) plus 4.1 mV. The comparator bench
       now decides on a settled precharge, and the input pair is 4u/0.6u
       (2.4 µm² a device). The codes ±15 reach +21.85 and −21.98 mV on the
       extraction (``signoff sim signoff/agatrickle.toml resolve --corner
       slow --at temp=27``, with the comparator bench that starts from the
       precharge operating point), against 3 × 4.96 mV plus
       the loop's worst sample of 5.75 mV (make mc-loop after the tap-line
       change), that is 20.6 mV (Design failures, Comparator, three
       attempts).
     - resolve at slow, 27 °C (threshold_plus15_mv); trimmed_offset.
   * - V6
     - An α row has no margin.
     - moderate
     - The integrator's own row is its hold drift where no comparator
       kicks, first in the step bench: 0.18 % (slow), 0.35 % (tt), 0.47 %
       (fast), extracted (clean-clone CI of 09fd661). The row now reads the
       integrator_alone bench, which holds the drawn integrator alone (M1).
     - signoff/integrator.toml, hold_pct.
   * - V7
     - The crossings missed the integrator's worst hold case.
     - moderate
     - ff MOS with wcs passives at 1.32 V and −20 °C reads hold 0.32 % on the
       extracted integrator.
     - doc/crossings.rst.
   * - V8
     - The SNDR figures do not follow from the linear formula.
     - refuted in part
     - No change here. The model's sndr bench reads it (M3).
     - peak_sndr.

Budgets set again
-----------------

- phi1 rise gap. It now comes from the start delay and is bounded by T1
  alone, 4.6 ns at least (4.65 ns at slow, clocks bench).
- Sampler power. The sampler draws 57 to 94 µW from the supply and 37 to 57 µW
  from the references over corners and crossings (sampling bench, with the
  first 16 µW anchor). What binds is the power row at tt, and with the anchor
  now at 8 µW it is read again in CI on the extracted core.
- Sampler preset residue. The bottoms are left 1.5 to 7.2 mV off 0.6 V, alike
  on both plates. The anchor takes that common mode to the loop's own within
  about 60 cycles (common_mode bench), and the loop does not see it
  differentially.
- SW_IN resistance at slow. The step fit over ±100 mV preloads and ±0.4 V
  inputs at slow leaves a 2 µV rms residual on a 1.5 mV step (extracted), so
  the switch's change over that swing stays inside the fit. Its mean only
  lowers α, which the model takes from the fit. α itself is below its budget
  at slow (alpha_low in signoff/pending).
- Fixed charge at fast. The step bench reads c = +0.13 ± 0.05 µV at fast on
  the extracted integrator (clean-clone CI of 09fd661), inside 2 µV.

Review of the second landing
----------------------------

The second landing (corners closed, integrator and comparator drawn and
extracted) was read from its netlists, layout scripts, benches, configurations
and records, and from the log of a clean-clone CI run on a second machine. An
ideal difference-equation loop with the fitted parameters gave the first SNDR
estimates. The revised plan then had one more review (N1 to N4). Figures below
name the run that made them and say model, schematic or extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - M1
     - Each drawn cell's own row was simulated through the sampler and the
       clock generator, which have no layout, so the cell's configuration
       held the row open although the extracted cell met it.
     - serious
     - The integrator_alone deck drives the C_SH tops from 10 pF through
       10 Ω and takes phi1, phi1b and eq from bench inverter chains after
       one 50 Ω source. The comparator_alone script runs the resolve search
       with phi2 from three bench inverters and the clock generator's input
       gates as load. On the extracted cells they read hold_pct 0.33 %,
       0.18 % and 0.37 % (tt, slow, fast) and a resolve time of 1.40 ns
       (−20 °C) and 1.30 ns (85 °C) at slow.
     - signoff/integrator.toml (hold_pct), signoff/comparator.toml
       (resolve_time).
   * - M2
     - The loop leaks four times faster than α, so its DC gain is far below
       one and the comparator's offset, noise and trim step reach the input
       magnified.
     - serious
     - Not mended. The step fits of the extracted integrator give a DC gain
       a_in/(1 − β) of 0.241 (tt), 0.159 (slow) and 0.366 (fast) against the
       0.6 budget. Three attempts on the schematic missed (Design failures,
       Integrator). A switch at the C_SH end of R reads 0.87 to 0.97, but R
       and x then hand about a third of the feedback to C1 a cycle late,
       which the model and its fit do not carry, and the tb count at tt
       differed from the model's by 67. Its PMOS junction would also sit on
       tops that reach 1.4 V. A smaller SW_IN with the equalisers kept
       reads at best 0.535 at slow before extraction. The figure stays in
       signoff/pending (dc_gain). The model takes β from the fit, and the
       sndr bench prints dc_gain and dead_zone_mv at every corner.
     - sndr bench (dc_gain, dead_zone_mv); make trim (trim_residual).
   * - M3
     - The SNDR margin rests on the comparator's noise.
     - moderate
     - The model now measures it at every corner. With the fits of the
       extracted core it reads 59.03 dB (tt), 57.58 dB (slow) and 61.18 dB
       (fast), seed 1 (clean-clone CI of 0b4d9e9), so 56 dB holds with
       1.6 dB to spare at slow and the stretch row misses there. The leak
       repair that was to come first missed (M2), and power leaves no room
       for a quieter comparator, so the stretch row stays listed
       (peak_sndr_stretch).
     - peak_sndr and peak_sndr_stretch at tt, slow and fast.
   * - M4
     - The CI time depends on the machine, and a model agreement bench would
       repeat the 256-cycle transistor run.
     - serious
     - The agreement row reads tb.count_difference. The tb bench starts the
       loop fit beside its transistor run and then runs the model over the
       same 256 cycles at the same input, so no transistor run is repeated.
       Budgets are kept in CPU seconds of one run (make times). The
       clean-clone CI of 3b44f3b took 1328 s with 8320 s of CPU, after the
       comparator decisions and the loop fit were cut (Design failures,
       Continuous integration).
     - model_agreement; the README's run-time table.
   * - M5
     - α at slow is below its budget and makes slow the worst corner for
       comparator noise.
     - moderate
     - Kept listed (alpha_low). The model takes the fitted a_in, which is
       0.00152 at slow on the extracted integrator, and slow is the first
       corner that the M2 attempts were judged at.
     - sndr at slow.
   * - N1
     - The comparator noise budget no longer protects 56 dB, and the CI
       corners never pair the noisiest comparator with the smallest α.
     - serious
     - noise and sndr ran at the five crossings (doc/crossings.rst, Model at
       the crossings). The lowest peak is 57.59 dB (ss, 1.08 V, 85 °C), and
       ff_wcs reads 58.32 dB, so 56 dB holds there. The noise estimates at
       tt (464 µV) and fast (609 µV) stay above the 0.45 mV budget that a DC
       gain below 0.5 calls for, and they are listed with the gain (dc_gain,
       peak_sndr_stretch).
     - make crossings; the sndr runs in doc/crossings.rst.
   * - N2
     - The production trim misses ±1.5 mV at the modulator input while the
       comparator row passes.
     - serious
     - make trim prints the residual at the input. On the model with the slow
       fit it leaves 15 of 40 samples within ±1.5 mV (residuals −4.79 to
       +5.02 mV), because one code moves the input by 9.2 mV at a DC gain of
       0.159. It stays listed (trim_residual) with the DC gain (M2).
     - make trim; make trim-transistors.
   * - N3
     - The first planted model fault (R written as 14 kΩ) would fall under
       56 dB at fast alone.
     - serious
     - The model fault is C1's unit side written as 9.1 µm instead of
       28.8 µm, in the schematic and the layout script together. On a
       patched copy the sndr bench read 49.87 dB (tt), 49.97 dB (slow) and
       49.16 dB (fast), model on the extracted core, against 56 dB.
     - [[fault]] c1_unit_small (spec:peak_sndr).
   * - N4
     - A fit that follows the tb transistor run makes a long chain, and about
       nine fits run in CI.
     - serious
     - The fit deck (benches/fit.sp) keeps four forced-bit runs, six
       measured cycles and reltol 1e-4, with a_in within 0.05 % and 1 − β
       within 0.2 % (tt) and 0.5 % (slow) of the step fit. A later reading
       found it at 142 CPU s at tt on the extracted integrator, not the 73 s
       first recorded, so it now takes the tb deck's charge tolerance of
       1e-13 C: 73 to 78 CPU s at tt, slow and fast (ngspice alone on the
       netlists of the clean-clone CI of d08f805), with 1 − β within 0.8 %
       (tt) and 2.0 % (slow) of the step fit (Design failures, Continuous
       integration). The tb deck's transistor run took 767 CPU s at
       tt, run alone with ngspice on the netlists of the clean-clone CI of
       0b4d9e9. tb starts it
       beside its transistor run. Sharing one fit between benches is not
       done, because benches share no results.
     - the fit bench; the README's run-time table.
   * - N5
     - Zero input switches the decision every cycle and drew 251.6 µW at tt.
     - minor
     - The feedback request is steered by the decision through small gates
       (Design failures, Clock generator).
     - power_zero_input.
