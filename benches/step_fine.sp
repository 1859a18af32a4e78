Agatrickle integrator step at reltol 1e-5 and 1e-6
.include $ROOT/benches/step_drive.spi

* The same five runs twice in one process, so both tolerances see one mismatch draw.
.control
set tolerance = 1e-5
set label = step
.endc
.include $ROOT/benches/step_runs.ctl
.control
set tolerance = 1e-6
set label = fine
.endc
.include $ROOT/benches/step_runs.ctl
.end
