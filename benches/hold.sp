Agatrickle hold drift at zero input
.param vin=0
.include $ROOT/benches/modulator_drive.spi

* v1 moves by tens of microvolts in hold, below the default tolerance on 0.6 V. The preset runs
* at the default, and the run stops before the first phi1 to go on at 1e-5, which halves its time.
.control
save v(xdut.phi1) v(xdut.v1p) v(xdut.v1n)
stop when time > 165n
tran 1n 315n 170n
delete all
option reltol=1e-5
resume
wrdata hold.txt v(xdut.phi1) v(xdut.v1p) v(xdut.v1n)
echo cpu_seconds = `python3 $ROOT/agatrickle/cpu.py --ancestor ngspice`
.endc
.end
