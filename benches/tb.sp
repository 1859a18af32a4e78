Agatrickle whole modulator at a DC input
.param vin=0.4
.include $ROOT/benches/modulator_drive.spi

.control
save v(dout)
tran 10n 2895n 330n
wrdata dout.txt v(dout)
.endc
.end
