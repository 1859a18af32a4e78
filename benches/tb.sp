Agatrickle whole modulator at a DC input
.param vin=0.4
.include $ROOT/benches/modulator_drive.spi

* Without a maximum step the run stops at a clk edge with a time step too small at vdd.
* The charge tolerance is ten times the default, which nearly halves the run. The count was
* compared with the tb_fine deck, which keeps the default and a tenth of the tolerance.
.control
option chgtol=1e-13
save v(dout)
tran 10n 2745n 180n 0.1n
wrdata dout.txt v(dout)
.endc
.end
