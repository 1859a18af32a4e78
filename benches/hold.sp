Agatrickle hold drift at zero input
.param vin=0
.include $ROOT/benches/modulator_drive.spi

* v1 moves by tens of microvolts in hold, below the default tolerance on 0.6 V. The preset runs
* at the default reltol and the tb deck's charge tolerance, and the run stops before the first
* phi1 to go on at reltol 1e-5 and the default charge tolerance. The preset's charge tolerance
* cut the run by a third and moved drift_pct from 0.456, 0.256 and 0.540 % to 0.465, 0.223 and
* 0.573 % (tt, slow, fast).
.control
save v(xdut.phi1) v(xdut.v1p) v(xdut.v1n)
option chgtol=1e-13
stop when time > 165n
tran 1n 315n 170n
delete all
option reltol=1e-5 chgtol=1e-14
resume
wrdata hold.txt v(xdut.phi1) v(xdut.v1p) v(xdut.v1n)
echo cpu_seconds = `python3 $ROOT/agatrickle/cpu.py --ancestor ngspice`
.endc
.end
