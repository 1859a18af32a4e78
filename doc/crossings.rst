Crossings of the ranges
=======================

The CI corners pair slow MOS with wcs passives at 1.08 V and −20 °C, and fast
MOS with bcs passives at 1.32 V and 85 °C. We ran each block's shortest bench
once more at the five crossings that the ranges also allow. They are run
outside CI by ``make crossings``, which calls, for each bench and crossing,

::

   signoff sim runs/crossings.toml BENCH --corner CORNER [--at NAME=VALUE] --out build/crossings/NAME

runs/crossings.toml is the models configuration with two more corners, ss_bcs
and ff_wcs. Its runs are not part of any CI check.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner and setting
   * - ss, 1.08 V, 85 °C, wcs passives (leakage)
     - ``--corner slow --at temp=85``
   * - ff, 1.08 V, 85 °C, bcs passives
     - ``--corner fast --at vdd=1.08``
   * - ff, 1.32 V, −20 °C, bcs passives
     - ``--corner fast --at temp=-20``
   * - ss MOS, bcs passives, 1.08 V, −20 °C
     - ``--corner ss_bcs``
   * - ff MOS, wcs passives, 1.32 V, −20 °C (smallest α, largest kick)
     - ``--corner ff_wcs``

The clock generator, sampler and step runs simulate schematics. The hold runs
simulate the extracted integrator with the other blocks from their schematics.
The resolve runs below were made on the comparator's schematic, before the
comparator was drawn.

Clock generator
---------------

The clocks bench holds only MOS, so ss_bcs repeats the slow corner and ff_wcs
the fast corner at −20 °C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - T1 (ns)
     - phi1 rise gap (ns)
     - phi1 fall gap (ns)
     - eq lead (ps)
     - phi2d lag (ps)
     - clk to dout (ps)
   * - slow, 85 °C
     - 4.637
     - 0.747
     - 0.351
     - 35.5 to 35.6
     - 82.8 to 83.2
     - 404 to 454
   * - fast, 1.08 V
     - 4.729
     - 0.515
     - 0.229
     - 24.5 to 24.6
     - 50.5 to 50.8
     - 254 to 290
   * - fast, −20 °C
     - 4.835
     - 0.333
     - 0.148
     - 16.2 to 16.3
     - 34.3 to 34.4
     - 173 to 196
   * - ss_bcs
     - 4.647
     - 0.732
     - 0.348
     - 34.3 to 34.5
     - 83.8 to 84.2
     - 408 to 455
   * - ff_wcs
     - 4.835
     - 0.333
     - 0.148
     - 16.2 to 16.3
     - 34.3 to 34.4
     - 173 to 196

These runs load phi2 and phi2d with the gates of the sampler as it now stands
(the compensation driver off phi2db and the short's gate controls). Against the
earlier load model the phi2d lag fell by 1 to 3 ps and nothing else moved by
more than 4 ps.

Preset and feedback gating were correct in every run (preset_ok = 1,
fb_ok = 1). T1 stays above its 4.6 ns budget, and eq stays within 50 ps ahead
of phi1. clk to dout at fast and 1.32 V, −20 °C (173 ps) is 10 ps shorter than
at the fast CI corner, which the decimator's input timing must take.

Sampler
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - boot cycles
     - preset residue (mV)
     - supply (µW)
     - references (µW)
     - bottom common mode after the −0.8 V step (mV)
     - τ (ns)
     - top swing (V)
   * - slow, 85 °C
     - 1
     - 3.01
     - 60.1
     - 52.0
     - −36.4
     - 1.457
     - −0.156 to 1.461
   * - fast, 1.08 V
     - 1
     - 3.30
     - 61.8
     - 57.0
     - 9.6
     - 1.113
     - −0.212 to 1.423
   * - fast, −20 °C
     - 1
     - 3.43
     - 89.4
     - 48.5
     - 24.2
     - 0.859
     - −0.249 to 1.426
   * - ss_bcs
     - 1
     - 2.04
     - 56.8
     - 53.5
     - −29.0
     - 1.186
     - −0.171 to 1.459
   * - ff_wcs
     - 1
     - 7.19
     - 94.0
     - 36.5
     - 24.7
     - 1.031
     - −0.251 to 1.427

The sampling τ stays within its 1.5 ns budget. The block's bottom common mode
after the −0.8 V step leaves ±25 mV at slow and 85 °C and at ss_bcs. The loop's
own common mode is recorded in doc/design_review.rst (L1).

Integrator
----------

Step bench (schematic; fitted over the four preload runs, hold from the idle
run).

.. list-table::
   :header-rows: 1

   * - Crossing
     - a_in
     - a_fb
     - a_in/a_fb
     - β
     - c (µV)
     - hold (%)
   * - slow, 85 °C
     - 0.002268
     - 0.002235
     - 1.015
     - 0.99080
     - −0.25 ± 0.15
     - 0.43
   * - fast, 1.08 V
     - 0.004932
     - 0.004910
     - 1.005
     - 0.98699
     - −0.40 ± 0.25
     - 0.67
   * - fast, −20 °C
     - 0.003916
     - 0.003882
     - 1.009
     - 0.98978
     - −0.37 ± 0.09
     - 0.41
   * - ss_bcs
     - 0.003619
     - 0.003602
     - 1.005
     - 0.98928
     - −0.39 ± 1.54
     - 0.18
   * - ff_wcs
     - 0.001830
     - 0.001803
     - 1.015
     - 0.99298
     - −0.17 ± 0.06
     - 0.40

The gain ratio stays inside its ±3 % budget at every crossing. At ss_bcs one
cycle fits badly (rms residual 10.2 µV against about 1 µV elsewhere), which
widens the error on c there.

Hold bench (whole modulator at 0 V, extracted integrator).

.. list-table::
   :header-rows: 1

   * - Crossing
     - drift (% of the step)
     - fixed drift (µV a cycle)
     - v1 common mode (mV)
   * - slow, 85 °C
     - 1.25
     - 0.93
     - 618.5
   * - fast, 1.08 V
     - 1.12
     - −1.78
     - 636.4
   * - fast, −20 °C
     - 0.27
     - −0.28
     - 595.2
   * - ss_bcs
     - 1.03
     - 2.81
     - 650.8
   * - ff_wcs
     - 0.32
     - −0.40
     - 589.5

hold_drift holds with a wide margin everywhere, ff_wcs included. v1's common
mode left 0.6 V ± 30 mV at fast with 1.08 V and at ss_bcs. The NMOS gating
switch of the preset divider is driven by vdd − vrefn, so at 1.08 V it alone
weakens and becomes a large share of the 2 kΩ legs. With the gating switches
widened (Design failures, Integrator) the same hold runs on the extracted
integrator read v1 at 604.9 mV (ss_bcs, hold_drift 0.30 %) and 610.3 mV
(fast at 1.08 V, 1.00 %), from ``signoff sim runs/crossings.toml hold
--corner ss_bcs`` and ``--corner fast --at vdd=1.08``. The other rows of the
table above were not run again after that change.

Comparator
----------

Resolve bench at its own two temperatures where the crossing sets none
(schematic comparator, clock generator from its schematic).

.. list-table::
   :header-rows: 1

   * - Crossing
     - resolve (ns)
     - threshold at code +15 (mV)
   * - slow, 85 °C
     - 0.960
     - 30.1
   * - fast, 1.08 V, −20 and 85 °C
     - 0.573, 0.545
     - 33.9, 42.5
   * - fast, −20 °C
     - 0.400
     - 40.2
   * - ss_bcs, −20 and 85 °C
     - 1.117, 0.960
     - 21.1, 30.1
   * - ff_wcs, −20 and 85 °C
     - 0.400, 0.401
     - 40.2, 49.2

The comparator resolves well inside 2.0 ns at every crossing.

Common mode in the loop
-----------------------

The common_mode bench runs 256 cycles at each input and corner and reads the
C_SH bottoms in track against the reference midpoint, and v1. These runs are on
the extracted integrator and comparator with the second sampler attempt
(``signoff sim signoff/agatrickle.toml common_mode --corner C --at vin=V``).

.. list-table::
   :header-rows: 1

   * - Corner, input
     - bottoms (mV)
     - v1 (mV)
   * - tt, +0.8 V
     - −2.5 to +6.4
     - 595.8 to 597.0
   * - tt, 0 V
     - −4.3 to +0.8
     - 596.9 to 598.6
   * - tt, −0.8 V
     - −2.6 to +6.5
     - 596.2 to 597.1
   * - slow, +0.8 V
     - −4.7 to −1.5
     - 583.0 to 597.9
   * - slow, 0 V
     - −10.8 to −7.7
     - 583.1 to 601.9
   * - slow, −0.8 V
     - −4.8 to −1.4
     - 583.1 to 598.3
   * - fast, +0.8 V
     - +0.5 to +15.8
     - 585.8 to 596.8
   * - fast, 0 V
     - −0.5 to +12.4
     - 587.8 to 597.1
   * - fast, −0.8 V
     - −1.5 to +15.8
     - 586.4 to 597.1

Every run holds the bottoms within ±25 mV and v1 within 0.6 V ± 30 mV. Resolve
was run at the lowest v1 common mode seen, 583 mV, on the extracted comparator
with the clock generator's schematic::

   signoff sim signoff/agatrickle.toml resolve --corner slow --at vcm=0.583

.. list-table::
   :header-rows: 1

   * - Temperature
     - resolve (ns)
     - threshold at codes 0, +15, −15 (mV)
     - kickback (µV)
   * - −20 °C
     - 1.434
     - −0.05, +17.74, −17.86
     - −0.46
   * - 85 °C
     - 1.322
     - −0.07, +24.76, −24.89
     - −0.40

At 0.6 V the same runs read 1.39 and 1.29 ns, so the lower common mode costs
about 0.04 ns against the 2.0 ns limit. These runs used the comparator bench
as it stood before its operating-point start.

Model at the crossings
----------------------

The sndr bench runs the loop fit on the extracted integrator, the comparator
noise estimate on the comparator's schematic and then the model's amplitude
sweep (``signoff sim runs/crossings.toml sndr --corner CORNER [--at
NAME=VALUE]``, at commit 3bd83dd). The noise figure is an estimate from
``.noise``, and the SNDR is the model's, with seed 1. The CI corners of the
same commit are in the last three rows (``signoff sim
signoff/agatrickle.toml sndr --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - a_in
     - dc_gain
     - comparator noise (µV)
     - dead zone (mV)
     - peak SNDR (dB)
     - at (dBFS)
   * - slow, 85 °C
     - 0.00202
     - 0.206
     - 497.6
     - 3.81
     - 57.59
     - −0.5
   * - fast, 1.08 V
     - 0.00454
     - 0.346
     - 572.3
     - 5.24
     - 60.73
     - −1.5
   * - fast, −20 °C
     - 0.00359
     - 0.303
     - 433.6
     - 4.76
     - 61.37
     - −1
   * - ss_bcs
     - 0.00338
     - 0.261
     - 349.7
     - 4.98
     - 62.68
     - −0.5
   * - ff_wcs
     - 0.00163
     - 0.192
     - 433.6
     - 3.32
     - 58.32
     - −3
   * - tt
     - 0.00258
     - 0.241
     - 463.5
     - 4.30
     - 59.03
     - −0.5
   * - slow
     - 0.00152
     - 0.159
     - 349.7
     - 3.66
     - 57.58
     - −3.5
   * - fast
     - 0.00466
     - 0.366
     - 608.7
     - 5.12
     - 61.18
     - −1

ff_wcs pairs the smallest α with a comparator at −20 °C, whose noise
estimate (433.6 µV) is well below that at fast (608.7 µV), so it reads
58.3 dB and not the 54.5 to 55.9 dB that the design review expected from
510 to 610 µV. The worst case is the slow corner itself, with 57.6 dB at
−20 °C and at 85 °C. Every crossing meets the 56 dB row, and slow, its 85 °C
crossing and ff_wcs miss the 59 dB stretch row.
