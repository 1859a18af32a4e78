Agatrickle integrator step at reltol 1e-5 and 1e-6
.include $ROOT/benches/step_drive.spi

* The same five runs twice in one process, so both tolerances see one mismatch draw.
.control
set tolerance = 1e-5
set label = step
set runs = 5
set stop = 157n
.endc
.include $ROOT/benches/step_runs.ctl
.control
set tolerance = 1e-6
set label = fine
set runs = 5
set stop = 157n
.endc
.include $ROOT/benches/step_runs.ctl
.end
