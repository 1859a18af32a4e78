* Shared drive of the whole-modulator benches. The deck sets .param vin.
.include $ROOT/circuit/agatrickle.spice
.param vcm=0.6

* SUPPLY AND REFERENCES, RAMPED, WITH THE DECOUPLING BESIDE THE MACRO
vsupply supply 0 pwl(0 0 2n {vdd})
rsupply supply vdd 0.5
cdecouple vdd 0 100p
vrefp_source refp_source 0 pwl(0 0 2n {vrefp})
rrefp refp_source vrefp 10
cdecouple_refp vrefp 0 20p
vrefn_source refn_source 0 pwl(0 0 2n {vrefn})
rrefn refn_source vrefn 10
cdecouple_refn vrefn 0 20p

* INPUT, 50 OHM A SIDE
vinp_source inp_source 0 pwl(0 0 2n {vcm+vin/2})
rinp inp_source vinp 50
vinn_source inn_source 0 pwl(0 0 2n {vcm-vin/2})
rinn inn_source vinn 50

* CLOCK AND PRESET
* clk rises at 5 ns + k * 10 ns. rst_n is released mid clk low after 16 cycles.
* The clock generator re-times the release to the next clk fall, so the first
* integration phase starts at 175 ns and dout holds the first counted decision
* from the clk rise at 185 ns on.
vclk_source clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_source clk 50
vrst_source rst_source 0 pwl(0 0 162.5n 0 162.55n {vdd})
rrst rst_source rst_n 50

* trim code 0
