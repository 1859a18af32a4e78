* Ten lines of the wrnodev output of the comparator bench (operating point, slow, 27 C, extracted comparator)
* Intermediate Transient Solution
* Circuit: * comparator bench
* Recorded at simulation time: 0
.ic v(vdd) = 1.08
.ic v(trim4) = 0
.ic v(clockin) = 1.08
.ic v(phi2) = 7.77822e-09
.ic v(qp) = 1.08
.ic v(qn) = 2.7044e-08
.ic v(inp) = 0.6
.ic v(xdut.tail) = 0.648973
.ic v(xdut.drainp) = 1.08
.ic v(xdut.stackp) = 0.911786
