Agatrickle whole modulator at a DC input, trim code on its ports
.param vin=0.1
.include trim_drive.spi

* The tolerances of the tb deck. The last bit is read at 3737 ns.
.control
option chgtol=1e-13
save v(dout)
tran 10n 3740n 180n 0.1n
wrdata dout.txt v(dout)
.endc
.end
