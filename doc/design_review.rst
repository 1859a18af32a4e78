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
       rst_n low for 32 cycles and count from its release.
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
     - Not built yet. The decimator is to register din on the falling clk
       edge, and its flow constrains din with the clk-to-dout range that the
       clocks bench measures at fast and slow.
     - clocks bench (clk_to_dout_min_ps, clk_to_dout_max_ps); decimator
       rows, pending.
