Agatrickle whole modulator at a DC input, reltol 1e-5
.param vin=0.4
.include $ROOT/benches/modulator_drive.spi

* The tb deck at ten times the tolerance, for one recorded comparison of the count.
* Without a maximum step the run stops at a clk edge with a time step too small at vdd.
.control
option reltol=1e-5
save v(dout)
tran 10n 2745n 180n 0.1n
wrdata dout.txt v(dout)
.endc
.end
