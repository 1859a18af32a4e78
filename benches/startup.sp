Agatrickle start-up from the supply ramp
.param vin=0
.include $ROOT/benches/modulator_drive.spi

* The boot capacitors are compared at the end of each charging phase, just
* before clk falls, and v1 at the release of rst_n. The charge tolerance is the tb deck's, which
* kept boot_cycles, moved v1 at release by 0.01 mV at most (tt, slow) and cut the run by a tenth
* to a quarter.
.control
option chgtol=1e-13
save v(xdut.xsampler.bsp_hi) v(xdut.xsampler.bsp_lo) v(xdut.xsampler.bsn_hi) v(xdut.xsampler.bsn_lo) v(xdut.v1p) v(xdut.v1n)
tran 1n 165n
let bsp = v(xdut.xsampler.bsp_hi) - v(xdut.xsampler.bsp_lo)
let bsn = v(xdut.xsampler.bsn_hi) - v(xdut.xsampler.bsn_lo)
wrdata startup.txt bsp bsn v(xdut.v1p) v(xdut.v1n)
echo cpu_seconds = `python3 $ROOT/agatrickle/cpu.py --ancestor ngspice`
.endc
.end
