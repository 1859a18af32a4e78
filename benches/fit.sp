Agatrickle loop fit with forced decisions
.include $ROOT/benches/step_drive.spi

* The model needs a_in, a_fb, beta and c, so this is the step bench cut to its four fit runs,
* six cycles each, at the default reltol. The charge tolerance is the tb deck's, ten times
* the default, which takes 1.9 times less CPU. Against the full step bench (reltol 1e-5, twelve
* cycles) on the extracted integrator it moved a_in by 0.01 % (tt) and 0.05 % (slow), and
* 1 - beta by 0.8 % and 2.0 %, where the default tolerance moved it by 0.2 % and 0.5 %. c moved
* by 0.17 and 0.33 uV, within two standard errors (Design failures, Continuous integration).
.option chgtol=1e-13
.control
set tolerance = 1e-4
set label = fit
set runs = 4
set stop = 97n
.endc
.include $ROOT/benches/step_runs.ctl
.end
