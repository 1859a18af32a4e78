# Agatrickle

Agatrickle is a first-order differential delta-sigma modulator, delivered as a hard macro for IHP SG13G2. It runs at 100 MHz with an oversampling ratio of 167 (300 kHz band) from 1.2 V. The loop filter is a passive switched-capacitor integrator run in ultra incomplete settling, so the dynamic latch comparator is its only active circuit. The comparator carries a 5-bit capacitive offset trim. The bitstream is meant for a sinc² decimator beside the macro.

Every block is hand-written SPICE of sg13_lv MOS, rhigh and cap_cmim. The integrator and the comparator are drawn by Magic scripts from the kit's device generators and simulated from their extraction. The sampler, the clock generator and the routes between blocks carry estimated wire loads as explicit capacitors.

```
 vinp/vinn ─► sampler ──shp/shn──► integrator ──v1p/v1n──► comparator ──qp/qn──► clockgen ──► dout
              C_SH 10 pF            R 140 kΩ, junction x     CCLSA + SR latch        non-overlap
              bootstrapped top      equalisers, SW_IN, C1    5-bit cap trim          feedback gating
              bottom plates = DAC   preset to 0.6 V                                  preset, output DFF
                ▲ fbp/fbn/phi2/phi2d/pre   ▲ phi1/eq/pre       ▲ phi2                  ▲ clk, rst_n
                └──────────────────────── clockgen phases ────────────────────────────┘
```

## Results

The integrator and the comparator are simulated from their extracted layouts, and the sampler and the clock generator from their schematics, in the run of `signoff run signoff/agatrickle.toml` that `make test` made on a clean clone of commit 9f26cd3, with fixed seeds. The model rows run the real-number model with the loop parameters that the fit bench measured on the extracted core in the same run. The corners are tt (1.2 V, 27 °C), slow (ss, 1.08 V, −20 °C, passives wcs) and fast (ff, 1.32 V, 85 °C, passives bcs).

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| peak_sndr, model, 300 kHz | ≥ 56 dB | 59.71 dB at −1 dBFS | 57.60 dB at −0.5 dBFS | 61.48 dB at −1.5 dBFS | sndr |
| peak_sndr_stretch, model (stretch) | ≥ 59 dB | 59.71 dB | 57.60 dB, missed | 61.48 dB | sndr |
| model_agreement, model count less the transistors', +0.4 V | within ±4 | +1 (192 against 191) | 0 (191) | +1 (192 against 191) | tb |
| ones_density at +0.4 V, 256 cycles | 0.72 to 0.78 | 0.746 (191) | 0.746 (191) | 0.746 (191) | tb |
| ones_density_negative at −0.6 V, tt | 0.095 to 0.155 | 0.129 (33) | | | tb |
| hold_drift, zero input | ≤ 5 % | 0.50 % | 0.15 % | 0.58 % | hold |
| resolve_time, 1 mV at codes 0 and ±15, 1.08 V | ≤ 2.0 ns | | 1.44 ns (−20 °C), 1.33 ns (85 °C) | | resolve |
| trimmed_offset, 40 samples, 27 °C | ≥ 38 of 40 within ±1.5 mV | | 40 of 40 | | trim |
| trimmed_offset_stretch, within ±1.0 mV | ≥ 38 of 40 | | 40 of 40 | | trim |
| power, supply and references, +0.4 V | ≤ 250 µW | 243.2 µW | | | power |
| power_zero_input, supply and references, 0 V | ≤ 250 µW | 246.5 µW | | | power |
| startup, cycles until both boot capacitors hold | ≤ 8 | 1 | 1 | 1 | startup |
| decimator_bench, decimator_checks, decimator_reset, RTL | 0 failures, ≥ 100 checks, 0 unknown | 0, 173, 0 | | | logic |
| decimator_route, decimator_setup, decimator_hold | 0 violations, slack ≥ 0 | 0, 1.885 ns (slow), 0.176 ns (fast) | | | flow |

More figures of the same runs:

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| loop DC gain a_in/(1 − β), extracted fit | 0.244 | 0.162 | 0.369 | sndr |
| dead zone about zero input, model | ±4.21 mV | ±3.80 mV | ±5.07 mV | sndr |
| a_in and a_fb, fit bench on the extracted core | 0.002600 and 0.002608 | 0.001532 and 0.001555 | 0.004691 and 0.004703 | sndr |
| comparator noise a decision, estimate from .noise on the schematic | 464 µV | 350 µV | 609 µV | sndr |
| model count at −0.6 V, tt | 34 against 33 | | | tb |
| supply and reference power, +0.4 V | 222.0 and 21.1 µW | | | power |
| supply and reference power, 0 V | 224.9 and 21.6 µW | | | power |
| fixed drift a cycle (drift_fixed_uv) | 0.41 µV | 0.44 µV | −0.83 µV | hold |
| v1 common mode after preset | 595.5 mV | 581.6 mV | 595.6 mV | startup |
| untrimmed offset, 40 samples | | σ 5.03 mV, −16.24 to 8.27 mV | | trim |
| trimmed offset, 40 samples | | σ 0.44 mV, −0.95 to 0.83 mV, codes −5 to 11 | | trim |
| threshold at code +15 and −15 | | +18.84 and −18.97 mV (−20 °C), +25.87 and −26.01 mV (85 °C) | | resolve |

The power bench runs at +0.4 V for the power row and at 0 V for power_zero_input, with a 100 ps maximum step and dout driving the D input of a kit sg13g2_dfrbp_1 clocked on the clk fall, whose own supply is not counted. Zero input draws 3.4 µW more, because the idle pattern changes the decision every cycle. The 40 trim samples read differently from those of earlier runs (σ 4.96 mV, −9.95 to 9.05 mV in the CI of 3b44f3b), while the nominal thresholds moved by less than 0.01 mV, so the mismatch draw moved with the clock generator's netlist.

At 27 °C the codes ±15 reach +21.85 and −21.98 mV on the extracted comparator (`signoff sim signoff/agatrickle.toml resolve --corner slow --at temp=27`, with the bench that starts from the precharge operating point), against 3σ of the untrimmed offset plus the loop's worst offset under mismatch (5.75 mV, `make mc-loop` on the integrator as now drawn), 20.6 mV.

Each drawn cell's own row is judged on a bench that holds that cell alone. The integrator_alone deck drives the C_SH tops from 10 pF through 10 Ω with the alternating feedback step of the idle loop, and takes phi1, phi1b and eq from bench inverter chains after one 50 Ω clock source. The comparator_alone script runs the resolve search with phi2 from three bench inverters and qp and qn loaded with the clock generator's inputs. The table gives their figures on the extracted cells, from `signoff run signoff/integrator.toml` and `signoff run signoff/comparator.toml` in the clean-clone CI of 9f26cd3, beside those of the benches that drive each extracted cell through the sampler and the clock generator.

| Row | Bench | tt | slow | fast |
|---|---|---|---|---|
| hold_pct, zero input, idle bits | integrator_alone | 0.33 % | 0.18 % | 0.37 % |
| hold_pct, through the sampler and the clock generator | step (signoff sim at commit 9f26cd3) | 0.34 % | 0.13 % | 0.47 % |
| resolve_time, 1 mV at codes 0 and ±15 | comparator_alone | | 1.44 ns (−20 °C), 1.34 ns (85 °C) | |
| resolve_time, through the clock generator | resolve | | 1.44 ns (−20 °C), 1.33 ns (85 °C) | |

The comparator alone puts the codes ±15 at +18.80 and −18.97 mV (−20 °C) and +25.85 and −26.06 mV (85 °C), within 0.06 mV of the resolve bench. The hold drift is the small difference of two moves of v1, each a few tens of microvolts, at the opening of SW_IN. SW_IN still passes charge after phi1 has fallen below 90 %, and charge returns to v1 as the equalisers clear x. The figure therefore follows the relative timing of phi1, phi1b and eq. The bench chains place these edges within 40 ps of the clock generator's at every corner (eq opens 20 to 35 ps ahead of phi1 against 8 to 17 ps, and closes 176 to 309 ps after it against 136 to 304 ps), as read in scratch runs of both drives that were not kept. A first deck with a timed source for each phase, matched to the clock generator only at tt, read 0.69 % at slow in such a scratch run.

The step bench stays a block bench of the modulator's configuration (`signoff sim signoff/agatrickle.toml step --corner C`). At commit 9f26cd3 it gave a_in/a_fb of 0.998, 0.993 and 0.998 (a_in 0.00260, 0.00154 and 0.00469). The comparator noise is an estimate from .noise on the schematic: 464 µV (tt), 350 µV (slow) and 609 µV (fast) a decision (`signoff sim signoff/agatrickle.toml noise --corner C --schematic`, after the input pair change).

The same step runs fit a fixed charge c of −0.002 ± 0.066 µV (tt), +0.38 ± 0.25 µV (slow) and +0.054 ± 0.043 µV (fast) a cycle on the nominal circuit, a loop offset c/α of −0.001, +0.25 and +0.01 mV. The integrator's crossing tap lines are drawn symmetrically about the axis (Design failures, Integrator). Before the feedback steering, the step runs of the clean-clone CI of 09fd661 read +0.010 ± 0.063, +0.43 ± 0.26 and +0.13 ± 0.05 µV, with fast 2.9 standard errors from zero, and step_fine at fast read +0.113 ± 0.045 µV at reltol 1e-6. At reltol 1e-6 fast now reads +0.055 ± 0.043 µV (`signoff sim signoff/agatrickle.toml step_fine --corner fast` at commit 9f26cd3). Every corner lies within 1.6 standard errors of zero, so the fixed charge is no longer listed. Which part of the change moved the fast figure was not isolated.

The model's rows take a_in, a_fb, β and c from the fit bench (benches/fit.sp), four forced-bit runs of the sampler, the extracted integrator and the clock generator, at the same corner. The tb bench starts the fit beside its transistor run, then runs the model over the same 256 cycles at the same input with its noise off, so model_agreement needs no second transistor run. The sndr bench runs the fit and the comparator noise bench (on the comparator's schematic, whose device names it probes) and then the model with a 39.7 kHz sine (bin 13 of 2^15 points, Hann window) over an amplitude sweep from −40 to 0 dBFS, with kT/C and the comparator noise on and seed 1. `make sndr CORNER=C` runs the same bench and leaves the spectrum and the SNDR against amplitude as PNG files in build/sndr-C. The stretch row misses at slow, where α is smallest and the comparator noise reaches the input through the loop's low DC gain. The datasheet (doc/datasheet.rst) gathers these figures with its plots, which doc/plots.py makes from this run. The decimator's benches are described under Set-up and use.

The tb count at +0.4 V and tt was compared once, on the schematic before this layout, between the default tolerance (reltol 1e-4) and reltol 1e-5 (the tb_fine deck). Both gave 194 ones in 256. The tb deck now also sets the charge tolerance to 1e-13 C, ten times the default. On the extracted core of commit d1a18d2 at tt, it and the tb_fine deck both gave 191 ones in 256, as did the tb deck at the default charge tolerance in the clean-clone CI of 7b79c52. Four single decisions differ from the tb_fine run, the first in cycle 83. The two decks were run with ngspice directly on the netlist that signoff wrote for tb_fine, because signoff stops a run after 45 minutes and tb_fine took 2663 s alone against 936 s for tb.

## Run times

`make test` prints, after the sign-off (`make times`), the CPU and wall seconds of each configuration, and the wall and CPU seconds of every simulation run. agatrickle/cpu.py adds each run's CPU seconds to its log: a command bench runs under it and it sums the command and every child, and a deck reads its own ngspice process from its control block. The three configurations run side by side (`make signoff`), the comparator's at a lower priority. The figures below are from the clean-clone `.ci/run` of commit 9f26cd3 on eight cores, which took 754 s in all (12.6 minutes, against 30) with 4283 s of CPU. The clean-clone run of d8e2750 took 1402 s with 8817 s of CPU on the same code of every bench but power, and its tb runs took 1003 to 1087 CPU s against 460 to 496 s here. The machines of the two runs therefore differ by about two times, and figures of different runs are compared bench by bench. The power bench now runs twice (+0.4 V and 0 V) at a 100 ps maximum step, 203 CPU s each here, against one run at a 1 ns step that took 365 s in the run of d8e2750.

| Configuration | CPU (s) | Wall (s) |
|---|---|---|
| agatrickle | 4131 | 735 |
| integrator | 37 | 23 |
| comparator | 94 | 317 |

| Configuration | Bench | Runs | CPU seconds a run |
|---|---|---|---|
| agatrickle | tb (transistors, with the fit beside and the model after) | tt, slow, fast, tt at −0.6 V | 480, 496, 460, 473 |
| agatrickle | sndr (fit, noise estimate, model sweep) | tt, slow, fast | 72, 70, 71 |
| agatrickle | hold | tt, slow, fast | 40, 39, 32 |
| agatrickle | power | tt at +0.4 V and at 0 V | 203, 203 |
| agatrickle | startup | tt, slow, fast | 16, 16, 14 |
| agatrickle | resolve | slow at −20 and 85 °C | 44, 41 |
| agatrickle | trim | 40 samples at slow, 27 °C | 20 to 26, 888 in all |
| agatrickle | logic | once | 0.5 |
| agatrickle | flow | once | 146 |
| agatrickle | fault c1_unit_small | make layout, then sndr at tt, slow, fast | 70, 62, 57 |
| agatrickle | fault resistor_after_switch | make layout, then hold at tt, slow, fast | 34, 38, 36 |
| integrator | integrator_alone | tt, slow, fast | 3.6, 3.1, 4.0 |
| comparator | comparator_alone | slow at −20 and 85 °C | 36, 33 |

The fault second_comb_delay reruns the logic bench, about a second. The fit deck, run alone with ngspice on the netlists of the clean-clone CI of d08f805, took 73 to 78 CPU s at tt, slow and fast, about a tenth of the transistor run beside it (767 CPU s at tt) on that machine. The modulator's configuration is the longest chain. signoff starts its row runs eight at a time in the order of the rows: the three sndr runs, the four tb runs and the first power run first, then the second power run, startup, hold, resolve, the trim samples, logic and the flow on the cores that the tb runs leave. The tb runs took 456 to 490 s of wall time, and the planted faults took 115 s after the rows. The comparator's configuration runs at the lower priority and used 94 s of CPU over 317 s of wall time. On the machine of the run of d8e2750 the whole run would need about 8800 s of CPU and 1100 s on eight cores, with one more power run than before.

## Known limits

The integrator and the comparator are drawn, and every locked row on transistors simulates their extraction. The sampler and the clock generator are still schematics. The row of each drawn cell's own configuration is met on its extraction, on a bench that holds that cell alone.

Some figures are not met, and signoff/pending lists each with its best figure. The loop's DC gain a_in/(1 − β) is 0.244 (tt), 0.162 (slow) and 0.369 (fast) against a budget of 0.6, because the equalisers clear the junction x and the resistor taps every hold, so the loop leaks 2.7 to 6.2 times faster than α. Three attempts at it missed (Design failures, Integrator). The comparator's offset, its noise at DC and its trim step therefore reach the input magnified, the idle pattern holds for inputs within ±3.8 to ±5.1 mV, and the production trim leaves up to about ±5 mV at the modulator input (make trim, make trim-transistors). The model's stretch row (59 dB) is missed at slow. α at the slow corner is below its budget for the same reason. The C_SH bottoms stay within 16 mV of the reference midpoint in all nine common-mode runs (three inputs at each corner, extracted core). Each of these is described in Design failures, under doc/.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.6 V, full scale ±0.8 V |
| vrefp, vrefn | in | references, 1.0 V and 0.2 V |
| clk | in | 100 MHz clock; clk high is the integration phase |
| rst_n | in | preset while low; hold it low for at least 16 cycles once the supply is up |
| trim4 | in | trim sign: high gives a negative code, which loads the drain of the inn device and lowers the comparator threshold |
| trim3 … trim0 | in | trim magnitude, 8, 4, 2 and 1 units |
| dout | out | bitstream, changes just after the clk rise |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operation

While clk is high, phi1 closes the input switch SW_IN and the charge on the sampling capacitors flows through R into C1. The bottom plates of the sampling capacitors are switched to vrefp or vrefn as the last decision selects, so the feedback reaches C1 through the same R as the signal. While clk is low, SW_IN is open, the comparator decides on v1 and the sampling capacitors track the input. Equaliser switches short the two sides of the resistor taps and of the junction x between R and SW_IN whenever SW_IN is open, so no input charge collects there without its feedback. With rst_n low the clock generator holds phi1 low and ties v1, x and the sampling capacitor bottoms to 0.6 V. The first decision after the release appears on dout 10 ns after the first integration phase starts.

## Set-up and use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3 and the `signoff` command, which judges every figure against the specification. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, and it is not a sign-off.

After cloning, two commands do everything:

    make tb                # whole modulator, 256 cycles after preset at +0.4 V (CORNER= VDD= TEMP= VIN=)
    make test              # pytest, signoff run on every configuration, the seconds of each run, signoff/pending

`make tb` prints the ones count and density of each run. At tt it also runs the −0.6 V input of the ones_density_negative row. With VIN set, the rows' verdicts that signoff prints compare another input with their limits, so a missed row there says nothing about the design.

`make layout` draws the integrator and the comparator into build/layout with Magic, and `make pex` signs off each drawn cell on its own row (signoff/integrator.toml, signoff/comparator.toml). `make signoff` runs these two beside the modulator's configuration, the comparator's at a lower priority, and `make test` draws the cells first. `make mc-loop` runs the step bench with 8 mismatch samples at the slow corner and prints the loop's own offset c/α for each. `make crossings` runs the block benches at the crossings of the ranges, as recorded in doc/crossings.rst.

The sinc² decimator (rtl/decimator.sv) takes din on the falling clk edge, half a period from the macro's dout change, and integrates and combs in 16-bit registers that wrap around. The word that a rising edge loads weighs 333 bits with the triangular weights 1, 2, … 167 … 2, 1, so an all-ones window reads 27889. The newest of those bits is the one taken on the third falling edge before that rising edge.

| Port | Direction | Function |
|---|---|---|
| clk | in | 100 MHz, the macro's clock |
| rst_n | in | synchronous reset, active low. One rising edge clears the integrators, the combs and the outputs |
| din | in | the macro's dout |
| dout[15:0] | out | word, unsigned, 0 to 27889 |
| valid | out | high for one cycle in 167, with each new word |

`make logic` runs the logic bench of the decimator RTL in Icarus. In benches/decimator_tb.sv the real-number model, with the tt step fit of the clean-clone CI of 09fd661, drives the decimator through DC steps from −0.9 to +0.9 V, a full-scale ramp, a reset in the middle of a word and a 20 kHz sine. A direct triangular sum over the bits checks every word. benches/decimator_reset_tb.sv starts with every register unknown and resets for one edge at power-up, on the second edge of a word and on the edge that loads a word, and counts x or z on dout and valid at every falling edge. `signoff sim signoff/agatrickle.toml logic --corner tt` printed failures = 0, checks = 173 and unknown_outputs = 0 (RTL around the model) in 1.8 CPU seconds. The planted fault second_comb_delay makes the same bench print failures = 167.

`make flow` runs flow/decimator.sh, which takes the RTL through the kit's stock OpenROAD flow into build/flow with flow/config.mk and flow/decimator.sdc. The flow repairs and times the slow and fast Liberty corners with a 5 % derate, and din is constrained 0.173 to 0.455 ns after the clk rise, the range of the clocks bench. `signoff sim signoff/agatrickle.toml flow --corner tt` printed route_violations = 0, a setup slack of 1.885 ns (slow, 3.772 ns at fast) and a hold slack of 0.176 ns (fast, 0.424 ns at slow), on the routed layout with OpenRCX parasitics. It took 147 CPU seconds and 142 s of wall time.

`python3 doc/plots.py --run build/signoff/agatrickle` makes the datasheet's plots (doc/*.png, except layout.png) again from the last `make test`, in about a minute. `make mc` runs the 40 mismatch samples of the comparator trim bench at the slow corner and prints the offset before and after trim. `.ci/run` installs the packages that the tests use and runs `make test`.

`make trim` runs the production trim on the real-number model and the decimator RTL (agatrickle/production_trim.py with model/trim_bench.sv), for 40 comparator offsets drawn with a fixed seed and the σ of `make mc`. For each reading the bench applies +100 mV and then −100 mV, keeps the third word after the release (the first loaded more than 2N cycles after it), converts each word to 0.8 V · (2 · word / 27889 − 1) and takes the mean as the offset at the modulator input. The code-0 reading picks the sign of the code, four bisection steps on its magnitude find the code whose reading lies nearest zero, and a last pair of words at that code gives the trimmed offset. kT/C and the comparator noise stay on, as a tester sees them, so each word averages 167 to 334 noisy decisions. Every sample also prints its trimmed offset read once more with both noise sources off. runs/trim_slow.toml holds the parameters with the runs they come from: the step fit at slow on the extracted integrator, the comparator noise estimate, the thresholds at codes ±15 at slow and 27 °C (+21.85 and −21.98 mV) and σ = 4.96 mV. Another fit goes in a file of its own (`make trim TRIM_PARAMETERS=FILE`) or in options (`make trim TRIM_OPTIONS="--beta 0.996 --no-noise"`). Misses are printed and counted, and they don't stop the target.

| Figure, model with the slow fit of the extracted integrator | noise on | `--no-noise` |
|---|---|---|
| loop DC gain, trim step at the input | 0.159, 9.17 and 9.23 mV | |
| untrimmed offset at the input | σ 28.4 mV, −64.7 to +83.0 mV | σ 28.5 mV, −64.5 to +83.3 mV |
| trimmed offset at the input | σ 2.61 mV, −4.79 to +5.02 mV | σ 2.46 mV, −4.42 to +4.16 mV |
| codes | −7 to 9, none at full scale | −7 to 9 |
| within ±1.5 mV | 15 of 40 | 15 of 40 |
| within ±1.0 mV | 10 of 40 | 11 of 40 |

The procedure is not within ±1.5 mV at the modulator input, although the comparator's own row is met at the comparator. At a DC gain of 0.159 one code moves the input offset by 9.2 mV, so half a step leaves up to ±4.6 mV, as the budget for the loop DC gain expects (Agatrickle architecture, Budgets). The noise adds 0.30 mV rms to a trimmed reading (0.72 mV at most, against the same code read without noise) and changed the code of 2 of the 40 samples, both near the middle between two codes. The 40 samples take 560 Icarus runs and about 10 s.

### Production trim on transistors

`make trim-transistors` runs the same procedure on the whole transistor modulator for three mismatch samples at slow and 27 °C, outside CI: `signoff sim runs/trim_transistors.toml trim_transistors --corner slow --at temp=27 --samples 3 -j 3`, with the result log in build/trim_transistors.log. The kit's mismatch models act on every device of the macro, so a sample carries the loop's own offset as well as the comparator's. benches/trim_transistors.py ties each trim port to vdd or ground as the code asks and runs the modulator at +100 mV and at −100 mV through the drive's 50 Ω sources, the two runs side by side. A run holds the preset for 16 cycles and then records 356 decisions. The decimator RTL reads each bitstream in Icarus (benches/bitstream_words_tb.sv), and the word whose window opens 20 cycles after the release is kept. With the slow fit, the model reads the offset from such a word within 0.1 mV of a word that opens 300 cycles after the release. The words go through the same offset arithmetic and code search as `make trim`. Transient noise is not simulated, so a reading of a code repeats exactly, and the trimmed offset is the search's own reading of the chosen code. A sample thus takes 10 runs.

| Sample (seed) | Untrimmed offset at the input (mV) | Code | Trimmed offset at the input (mV) | Within ±1.5 mV |
|---|---|---|---|---|
| 1 | −46.30 | −5 | −1.20 | yes |
| 2 | +16.69 | +2 | −1.41 | yes |
| 3 | +4.10 | 0 | +4.10 | no |

The figures are from `make trim-transistors` at commit 2101723, on the extracted integrator and comparator with the sampler and the clock generator as schematics. Sample 3 misses, because code +1 reads −4.42 mV and code 0 lies nearer zero. One code moves the input offset by 7.6 to 9.4 mV in these readings, close to the 9.2 mV of the model, so the residual of up to half a step is that of the loop's low DC gain (signoff/pending, trim_residual). Each sample used 12000 to 12060 CPU seconds, about 1200 s a run with six runs and two other jobs on the eight cores, and 36070 s in all. The three samples took 102 minutes of wall time. A single run at +100 mV and code 0 on the nominal circuit took 938 CPU seconds and read a word of 15662 (`signoff sim runs/trim_transistors.toml trim_transistors --corner slow --at temp=27 --at reading=0.1`).

## Files

| Path | Contents |
|---|---|
| circuit/ | sampler, integrator, comparator and clockgen subcircuits, and the top netlist agatrickle.spice |
| benches/ | ngspice decks of the whole modulator (hold, power, startup, common_mode, trim_transistors), block benches (clocks, sampling, step, fit, integrator_alone), the command benches (tb, sndr, resolve, comparator_alone, trim, trim_transistors, noise), the drive parts that the decks include (.spi) and the decimator's Icarus testbenches with their script (logic) and the one that reads a recorded bitstream (bitstream_words_tb.sv) |
| agatrickle/ | measurement code: ones density, hold drift, start-up, power, the loop fit, threshold and trim-code searches, the ngspice shared-library and batch drivers, the model's runner, the production trim on the model and on transistors, the SNDR and dead-zone measurements, and the readers of the decimator's Icarus output and flow reports |
| rtl/ | the sinc² decimator |
| model/ | the real-number SystemVerilog model of the loop, its Icarus testbench and the trim testbench that feeds the decimator RTL |
| flow/ | the decimator's OpenROAD flow script, its configuration, SDC and routing-track scripts |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| layout/ | the Magic scripts of the two drawn cells, the KLayout step that adds the rhigh layers and the script of doc/layout.png |
| signoff/ | the sign-off configurations (the modulator and each drawn cell), the locked limits and the pending list |
| runs/ | the configurations of the crossing runs and of `make trim-transistors`, which CI does not run, and the parameters of `make trim` |
| tests/faults/ | the planted faults, as patches |
| doc/ | the datasheet with its plots (made by doc/plots.py from a signoff run), design review, design failures, crossings and the layout picture (made by layout/picture.py) |
