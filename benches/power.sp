Agatrickle power from supply and references
.param vin=0.4
.include $ROOT/benches/modulator_drive.spi

* DECIMATOR INPUT FLOP
* dout drives the D input of a kit flop clocked on the clk fall, as the decimator takes it. The
* flop and its clock inverter have a supply of their own, so only dout's load is counted.
vdigital digital 0 pwl(0 0 2n {vdd})
xclock_invert clk_fall clk digital 0 sg13g2_inv_1
xdecimator_flop din din_n clk_fall dout digital digital 0 sg13g2_dfrbp_1

* Without a maximum step ngspice takes 1 ns steps here, which read the power low.
.control
save v(vdd) i(vsupply) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source)
tran 0.1n 660n 170n 0.1n
wrdata power.txt v(vdd) i(vsupply) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source)
echo cpu_seconds = `python3 $ROOT/agatrickle/cpu.py --ancestor ngspice`
.endc
.end
