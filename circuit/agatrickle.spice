.subckt agatrickle vinp vinn vrefp vrefn clk rst_n trim4 trim3 trim2 trim1 trim0 dout vdd vss

xsampler vinp vinn vrefp vrefn phi2 phi2d fbp fbn pre shp shn vdd vss sampler
xintegrator shp shn vrefp vrefn phi1 phi1b eq pre v1p v1n vdd vss integrator
xcomparator v1p v1n phi2 trim4 trim3 trim2 trim1 trim0 qp qn vdd vss comparator
xclockgen clk rst_n qp qn phi1 phi1b phi2 phi2d eq pre fbp fbn dout vdd vss clockgen

* ROUTES BETWEEN BLOCKS
* Estimates until the top is drawn. The drawn cells bring their own wiring.
cw_v1p v1p vss 30f   ; C1 array to the comparator
cw_v1n v1n vss 30f
cw_qp qp vss 10f   ; comparator to the clock generator
cw_qn qn vss 10f
cw_phi1 phi1 vss 30f   ; every clock net crosses the MIM field
cw_phi1b phi1b vss 30f
cw_phi2 phi2 vss 30f
cw_phi2d phi2d vss 30f
cw_eq eq vss 30f
cw_fbp fbp vss 30f
cw_fbn fbn vss 30f
cw_pre pre vss 10f   ; to the core edge
cw_dout dout vss 10f

.ends agatrickle
