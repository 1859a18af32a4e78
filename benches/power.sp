Agatrickle power from supply and references
.param vin=0.4
.include $ROOT/benches/modulator_drive.spi

.control
save v(vdd) i(vsupply) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source)
tran 1n 660n 170n
wrdata power.txt v(vdd) i(vsupply) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source)
echo cpu_seconds = `python3 $ROOT/agatrickle/cpu.py --ancestor ngspice`
.endc
.end
