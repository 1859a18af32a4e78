# Agatrickle

Agatrickle is a first-order differential delta-sigma modulator, delivered as a hard macro for IHP SG13G2. It runs at 100 MHz with an oversampling ratio of 167 (300 kHz band) from 1.2 V. The loop filter is a passive switched-capacitor integrator run in ultra incomplete settling, so the dynamic latch comparator is its only active circuit. The comparator carries a 5-bit capacitive offset trim. The bitstream is meant for a sinc² decimator beside the macro.

Every block is hand-written SPICE of sg13_lv MOS, rhigh and cap_cmim, with estimated wire loads as explicit capacitors.

```
 vinp/vinn ─► sampler ──shp/shn──► integrator ──v1p/v1n──► comparator ──qp/qn──► clockgen ──► dout
              C_SH 10 pF            R 140 kΩ, junction x     CCLSA + SR latch        non-overlap
              bootstrapped top      equalisers, SW_IN, C1    5-bit cap trim          feedback gating
              bottom plates = DAC   preset to 0.6 V                                  preset, output DFF
                ▲ fbp/fbn/phi2/phi2d/pre   ▲ phi1/eq/pre       ▲ phi2                  ▲ clk, rst_n
                └──────────────────────── clockgen phases ────────────────────────────┘
```

## Results

Every figure below comes from simulation of the schematic (no layout is drawn yet), in the run of `signoff run signoff/agatrickle.toml` that `make test` makes, with fixed seeds. The corners are tt (1.2 V, 27 °C), slow (ss, 1.08 V, −20 °C, passives wcs) and fast (ff, 1.32 V, 85 °C, passives bcs).

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| ones_density at +0.4 V, 256 cycles | 0.72 to 0.78 | 0.758 (194) | 0.766 (196) | 0.754 (193) | tb |
| ones_density_negative at −0.6 V, tt | 0.095 to 0.155 | 0.117 (30) | | | tb |
| hold_drift, zero input | ≤ 5 % | 0.66 % | 0.84 % | 0.85 % | hold |
| resolve_time, 1 mV at codes 0 and ±15, 1.08 V | ≤ 2.0 ns | | 1.14 ns (−20 °C), 0.98 ns (85 °C) | | resolve |
| trimmed_offset, 40 samples, 27 °C | ≥ 38 of 40 within ±1.5 mV | | 40 of 40 | | trim |
| trimmed_offset_stretch, within ±1.0 mV | ≥ 38 of 40 | | 40 of 40 | | trim |
| power, supply and references | ≤ 250 µW | 214.7 µW | | | power |
| startup, cycles until both boot capacitors hold | ≤ 8 | 1 | 1 | 1 | startup |

More figures of the same run:

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| supply and reference power | 200.9 and 13.8 µW | | | power |
| fixed drift a cycle (drift_fixed_uv) | −0.45 µV | 0.76 µV | 2.77 µV | hold |
| v1 common mode after preset | 601 mV | 621 mV | 598 mV | startup |
| untrimmed offset, 40 samples | | σ 5.26 mV, −10.3 to 11.4 mV | | trim |
| trimmed offset, 40 samples | | σ 0.46 mV, −0.73 to 0.86 mV | | trim |
| threshold at code +15 | | 19.1 mV (−20 °C), 27.1 mV (85 °C) | | resolve |

The rows of the real-number model, the decimator and the layouts are not built yet. They stand in `signoff/pending`, which `make test` prints, with the parts still to come.

The tb count at +0.4 V and tt was compared once between the default tolerance (reltol 1e-4) and reltol 1e-5 (the tb_fine deck, run with `signoff sim signoff/agatrickle.toml tb_fine --corner tt`). Both gave 194 ones in 256, and the finer run took 20 minutes against 11.

## Known limits

Every row of the specification on transistors is met on the schematic, but some block budgets are not. The sampler draws more power than its budget, its bottom-plate common mode wanders at the slow and fast corners, and SW_IN is 5 kΩ at the slow corner. The input-to-feedback gain of the loop is still about 2.5 % high at tt (from the tb counts at +0.4 V and −0.6 V), because the bottom plates settle while the feedback is already being integrated. Each of these is described in Design failures, under doc/, and the budget misses are listed in `signoff/pending`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.6 V, full scale ±0.8 V |
| vrefp, vrefn | in | references, 1.0 V and 0.2 V |
| clk | in | 100 MHz clock; clk high is the integration phase |
| rst_n | in | preset while low; hold it low for 32 cycles after power-up |
| trim4 | in | trim sign: high loads the + drain node |
| trim3 … trim0 | in | trim magnitude, 8, 4, 2 and 1 units |
| dout | out | bitstream, changes just after the clk rise |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operation

While clk is high, phi1 closes the input switch SW_IN and the charge on the sampling capacitors flows through R into C1. The bottom plates of the sampling capacitors are switched to vrefp or vrefn as the last decision selects, so the feedback reaches C1 through the same R as the signal. While clk is low, SW_IN is open, the comparator decides on v1 and the sampling capacitors track the input. Equaliser switches short the two sides of the resistor taps and of the junction x between R and SW_IN whenever SW_IN is open, so no input charge collects there without its feedback. With rst_n low the clock generator holds phi1 low and ties v1, x and the sampling capacitor bottoms to 0.6 V. The first decision after the release appears on dout 10 ns after the first integration phase starts.

## Set-up and use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the `signoff` command, which judges every figure against the specification. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, and it is not a sign-off.

After cloning, two commands do everything:

    make tb                # whole modulator, 256 cycles after preset at +0.4 V (CORNER= VDD= TEMP= VIN=)
    make test              # pytest, then signoff run on every configuration, then signoff/pending

`make tb` prints the ones count and density of each run. At tt it also runs the −0.6 V input of the ones_density_negative row. With VIN set, the rows' verdicts that signoff prints compare another input with their limits, so a missed row there says nothing about the design.

`make mc` runs the 40 mismatch samples of the comparator trim bench at the slow corner and prints the offset before and after trim. `.ci/run` installs the packages that the tests use and runs `make test`.

## Files

| Path | Contents |
|---|---|
| circuit/ | sampler, integrator, comparator and clockgen subcircuits, and the top netlist agatrickle.spice |
| benches/ | ngspice decks of the whole modulator (tb, hold, power, startup), block benches (clocks, sampling) and the comparator scripts (resolve, trim) |
| agatrickle/ | measurement code: ones density, hold drift, start-up, power, threshold and trim-code searches, the ngspice shared-library driver |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
