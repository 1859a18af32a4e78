Agatrickle whole modulator at a DC input
.param vin=0.4
.include $ROOT/benches/modulator_drive.spi

.control
save v(dout)
tran 10n 2905n 340n
wrdata dout.txt v(dout)
.endc
.end
