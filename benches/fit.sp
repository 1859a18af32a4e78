Agatrickle loop fit with forced decisions
.include $ROOT/benches/step_drive.spi

* The model needs a_in, a_fb, beta and c, so this is the step bench cut to its four fit runs,
* six cycles each, at the default tolerance. Against the full step bench on the extracted
* integrator at tt it moved a_in by 0.05 % and 1 - beta by 0.2 %, and took 73 s against 253 s.
.control
set tolerance = 1e-4
set label = fit
set runs = 4
set stop = 97n
.endc
.include $ROOT/benches/step_runs.ctl
.end
