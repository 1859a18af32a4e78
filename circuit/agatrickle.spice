.subckt agatrickle vinp vinn vrefp vrefn clk rst_n trim4 trim3 trim2 trim1 trim0 dout vdd vss

xsampler vinp vinn vrefp vrefn phi2 phi2d fbp fbn pre shp shn vdd vss sampler
xintegrator shp shn vrefp vrefn phi1 phi1b eq pre v1p v1n vdd vss integrator
xcomparator v1p v1n phi2 trim4 trim3 trim2 trim1 trim0 qp qn vdd vss comparator
xclockgen clk rst_n qp qn phi1 phi1b phi2 phi2d eq pre fbp fbn dout vdd vss clockgen

.ends agatrickle
