Agatrickle hold drift at zero input
.param vin=0
.include $ROOT/benches/modulator_drive.spi

* v1 moves by tens of microvolts in hold, below the default tolerance on 0.6 V.
.control
option reltol=1e-5
save v(xdut.phi1) v(xdut.v1p) v(xdut.v1n)
tran 1n 315n 170n
wrdata hold.txt v(xdut.phi1) v(xdut.v1p) v(xdut.v1n)
.endc
.end
