* The five runs of the step benches, in one process so that they share one mismatch draw.
* The four runs of the fit are two mirror pairs, with v1, the input and the bits negated:
* v1 preloaded to +100 mV and -100 mV at zero input, and +100 mV at +0.4 V against -100 mV
* at -0.4 V. A circuit without mismatch then fits c = 0. The fifth run, v1 at zero with zero
* input, gives the hold drift of the idle loop. The deck sets the tolerance, the label that
* starts each trace's name, the number of runs and the stop time. reset reloads the netlist's
* options, so the tolerance is set after it.
.control
save v(phi1) v(v1p) v(v1n) v(qp)
set names = ( zero_plus zero_minus input_plus input_minus idle )
let case = 1
while case le $runs
  if case = 1
    alterparam vin=0
    alterparam v1pre=0.1
    alterparam first=1
  end
  if case = 2
    alterparam vin=0
    alterparam v1pre=-0.1
    alterparam first=0
  end
  if case = 3
    alterparam vin=0.4
    alterparam v1pre=0.1
    alterparam first=1
  end
  if case = 4
    alterparam vin=-0.4
    alterparam v1pre=-0.1
    alterparam first=0
  end
  if case = 5
    alterparam vin=0
    alterparam v1pre=0
    alterparam first=1
  end
  reset
  option reltol=$tolerance
  tran 0.1n $stop 0 0.1n
  set index = "$&case"
  set name = $names[$index]
  wrdata {$label}_{$name}.txt v(phi1) v(v1p) v(v1n) v(qp)
  destroy all
  let case = case + 1
end
.endc
