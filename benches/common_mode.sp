Agatrickle common mode in the loop
.param vin=0.8
.include $ROOT/benches/modulator_drive.spi

* The bottoms are read at the end of track, the tops and v1 at the end of phi1.
.control
save v(xdut.phi1) v(xdut.xsampler.bp) v(xdut.xsampler.bn) v(xdut.shp) v(xdut.shn) v(xdut.v1p) v(xdut.v1n) v(vrefp) v(vrefn)
tran 10n 2745n 180n 0.1n
wrdata common_mode.txt v(xdut.phi1) v(xdut.xsampler.bp) v(xdut.xsampler.bn) v(xdut.shp) v(xdut.shn) v(xdut.v1p) v(xdut.v1n) v(vrefp) v(vrefn)
.endc
.end
