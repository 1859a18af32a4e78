Agatrickle datasheet
====================

Agatrickle is a first-order differential delta-sigma modulator, delivered as a
hard macro for IHP SG13G2. It converts a differential input of ±0.8 V full
scale into a one-bit stream at 100 MHz. A sinc² decimator with N = 167, given
as synthesisable RTL, turns the stream into 16-bit words at 598.8 kHz for a
300 kHz band.

The loop filter is a passive switched-capacitor integrator run in ultra
incomplete settling. A bootstrapped sample-and-hold on 10 pF a side
(C_SH) charges the integration capacitor C1 (10 pF a side) through a 140 kΩ
rhigh resistor R and the input switch SW_IN during the integration phase, so
only 0.15 to 0.47 % of the charge difference moves in each cycle. The bottom
plates of C_SH carry the feedback. A dynamic latch comparator, with a 5-bit
sign-magnitude capacitive trim on its drain nodes, is the only active circuit.
A clock generator makes the two non-overlapping phases, the equaliser and
preset controls and the output flip-flop.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - −20 to 85 °C
   * - Clock
     - 100 MHz, 50 % duty, clk high is the integration phase
   * - References vrefp, vrefn
     - 1.0 V and 0.2 V, supplied from outside
   * - Input common mode
     - 0.6 V
   * - Full scale
     - ±0.8 V differential
   * - Source impedance
     - characterised with 50 Ω a side
   * - Reset
     - rst_n low for at least 16 cycles once the supply is up

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vinp, vinn
     - in
     - differential input
   * - vrefp, vrefn
     - in
     - references
   * - clk
     - in
     - 100 MHz clock
   * - rst_n
     - in
     - preset while low (phi1 held off, v1 and the sampling bottoms tied to
       0.6 V)
   * - trim4
     - in
     - trim sign: high gives a negative code, which loads the drain of the
       inn device and lowers the comparator threshold
   * - trim3 to trim0
     - in
     - trim magnitude, 8, 4, 2 and 1 units
   * - dout
     - out
     - bit stream, changing 173 to 455 ps after the clk rise (clocks
       bench, clock generator schematic)
   * - vdd, vss
     - supply
     -

The decimator (rtl/decimator.sv) takes dout on the falling clk edge and gives
dout[15:0] (unsigned, 0 to 27889) with a one-cycle valid strobe every 167
cycles. Its reset is synchronous and active low.

Performance
-----------

The figures of the table come from one run of ``signoff run
signoff/agatrickle.toml`` that ``make test`` made on a clean clone of commit
9f26cd3, with fixed seeds. The integrator and the comparator are simulated
from their extracted layouts, and the sampler and the clock generator from
their schematics. The model figures come from the real-number model with the
loop parameters that the fit bench measures on the extracted core at the same
corner. The corners are tt (1.2 V, 27 °C), slow (ss, 1.08 V, −20 °C, passives
wcs) and fast (ff, 1.32 V, 85 °C, passives bcs).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Peak SNDR in 300 kHz (sndr)
     - ≥ 56 dB
     - 59.71 dB at −1 dBFS
     - 57.60 dB at −0.5 dBFS
     - 61.48 dB at −1.5 dBFS
     - model
   * - Ones density at +0.4 V, 256 cycles (tb)
     - 0.72 to 0.78
     - 0.746 (191)
     - 0.746 (191)
     - 0.746 (191)
     - extracted
   * - Ones density at −0.6 V, 256 cycles (tb)
     - 0.095 to 0.155
     - 0.129 (33)
     -
     -
     - extracted
   * - Model ones count at +0.4 V, 256 cycles, less the transistors' (tb)
     - within ±4
     - +1
     - 0
     - +1
     - model and extracted
   * - Hold drift at zero input (hold)
     - ≤ 5 %
     - 0.50 %
     - 0.15 %
     - 0.58 %
     - extracted
   * - Comparator resolve time, 1 mV, 1.08 V (resolve)
     - ≤ 2.0 ns
     -
     - 1.44 ns (−20 °C), 1.33 ns (85 °C)
     -
     - extracted
   * - Comparator offset after trim, 40 samples, 27 °C (trim)
     - ≥ 38 within ±1.5 mV
     -
     - 40 of 40 within ±1.5 mV, 40 of 40 within ±1.0 mV
     -
     - extracted
   * - Power from supply and references at +0.4 V (power)
     - ≤ 250 µW
     - 243.2 µW
     -
     -
     - extracted
   * - Power from supply and references at 0 V (power)
     - ≤ 250 µW
     - 246.5 µW
     -
     -
     - extracted
   * - Loop DC gain a_in/(1 − β) (sndr)
     - ≥ 0.6 (budget)
     - 0.244
     - 0.162
     - 0.369
     - extracted, fit
   * - Dead zone about zero input (sndr)
     -
     - ±4.21 mV
     - ±3.80 mV
     - ±5.07 mV
     - model
   * - Comparator noise a decision (sndr)
     - ≤ 0.5 mV (budget)
     - 464 µV
     - 350 µV
     - 609 µV
     - schematic, estimate from .noise
   * - Cycles until both boot capacitors hold (startup)
     - ≤ 8
     - 1
     - 1
     - 1
     - extracted

The comparator noise is an estimate from ``.noise`` at the evaluation
operating point, integrated over the bandwidth that the resolve transient
sets, because ngspice has no periodic noise analysis and its devices are
silent in transient. The dead zone is the widest DC input about zero over
which the model with both noise sources off keeps the idle pattern.

Power is read over 48 cycles with a 100 ps maximum step, with dout driving
the D input of a kit flip-flop clocked on the clk fall, as the decimator
takes it. The supply gives 222.0 µW and the references 21.1 µW at +0.4 V,
and 224.9 and 21.6 µW at 0 V. Zero input draws more, because the idle
pattern changes the decision every cycle.

The decimator RTL passes its self-checking bench around the model (173
words checked, no failure) and its reset test (no unknown output). The stock
OpenROAD flow routes it with no violation and leaves a setup slack of
1.885 ns (slow) and a hold slack of 0.176 ns (fast) with a 5 % derate at
100 MHz. At −0.6 V the model counts 34 ones against the transistors' 33.

Curves
------

The plots are made by ``doc/plots.py`` from the same signoff run. The model
curves take the fitted a_in, a_fb, β, c and the noise estimate of each corner
from that run's sndr bench.

.. figure:: sndr.png

   SNDR in 300 kHz against the amplitude of a 39.7 kHz sine (bin 13 of
   2^15 points, Hann window), model at the three corners. The dashed line is
   the specification's 56 dB.

.. figure:: spectrum.png

   Output spectrum at the peak of the worst corner, model, with the band
   edge dashed.

.. figure:: density.png

   Ones density against DC input. The lines are the model over 4096 cycles
   with both noise sources off, and the crosses are the tb runs of the
   whole modulator over 256 cycles (extracted integrator and comparator).

.. figure:: trim.png

   Comparator offset before and after the trim bench's code search, 40
   mismatch samples at slow and 27 °C (extracted comparator).

.. figure:: layout.png

   The drawn integrator and comparator (``layout/picture.py`` from the GDS
   that ``make layout`` writes).

Trim
----

The comparator trim is sign-magnitude. trim4 selects the drain node that is
loaded, and trim3 to trim0 switch 8, 4, 2 and 1 units. On the extracted
comparator at slow the codes +15 (trim4 low with trim3 to trim0 high) and −15
move the threshold to +18.84 and −18.97 mV at −20 °C and to +25.87 and
−26.01 mV at 85 °C (resolve bench), and to +21.85 and −21.98 mV at 27 °C
(``signoff sim signoff/agatrickle.toml resolve --corner slow --at
temp=27``, README). The 40 mismatch samples of the trim
bench at slow and 27 °C read σ = 5.03 mV (−16.24 to +8.27 mV) before trim and
σ = 0.44 mV (−0.95 to +0.83 mV) after, with codes −5 to +11.

The production procedure applies +100 mV and then −100 mV by reversing one
source, reads one settled sinc² word for each, takes the mean of the two
readings as the offset at the modulator input and bisects the signed code.
``make trim`` runs it on the model and the decimator RTL for 40 seeded
comparator offsets, with the slow fit of the extracted integrator and both
noise sources on. At commit e407497 it left 15 of the 40 samples within
±1.5 mV and 10 within ±1.0 mV at the input, with residuals from −4.79 to
+5.02 mV. ``make trim-transistors`` runs it on the whole transistor modulator
with mismatch, outside CI. Its three samples at slow and 27 °C (commit
2101723) read −1.20, −1.41 and +4.10 mV after trim. Because the loop's DC
gain is 0.159 at slow, one code moves the offset at the input by about
9.2 mV, so the procedure cannot bring every part within ±1.5 mV at the input.

Open items
----------

The following figures are not met. They stay listed in ``signoff/pending``,
which every CI run prints, each with its best figure, and the design failures
note under doc/ describes what was tried.

- The loop's DC gain a_in/(1 − β) is 0.244 (tt), 0.162 (slow) and 0.369
  (fast) against a budget of 0.6, because the equalisers clear the junction
  x and the resistor taps every hold (dc_gain).
- The production trim leaves up to about ±5 mV at the modulator input, half a
  trim step divided by the DC gain (trim_residual).
- The stretch row of 59 dB peak SNDR is missed at slow (57.60 dB) and met at
  tt and fast (peak_sndr_stretch).
- a_in at slow (0.00154, step bench) is below the low end of its budget,
  0.0021 (alpha_low).
