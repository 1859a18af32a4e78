Agatrickle integrator step with forced decisions
.include $ROOT/benches/step_drive.spi

* v1 moves by tens of microvolts a phase, so the tolerance is 1e-5.
.control
set tolerance = 1e-5
set label = step
set runs = 5
set stop = 157n
.endc
.include $ROOT/benches/step_runs.ctl
.end
