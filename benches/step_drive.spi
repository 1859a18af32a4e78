* Shared drive of the step benches: sampler, integrator and clock generator with forced decisions.
.param vin=0 v1pre=0.1 vcm=0.6 first=1

.include $ROOT/benches/supply_held.spi

* INPUT, 50 OHM A SIDE
vinp_source inp_source 0 {vcm+vin/2}
rinp inp_source vinp 50
vinn_source inn_source 0 {vcm-vin/2}
rinn inn_source vinn 50

* CLOCK
* clk rises at 5 ns + k * 10 ns. rst_n stays high, because the preset would wipe the preload
* of v1. The release flop sets at the first clk fall, so phi1 runs from 15 ns on.
vclk_source clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_source clk 50
vrst_source rst_source 0 {vdd}
rrst rst_source rst_n 50

* FORCED DECISIONS AT THE COMPARATOR OUTPUTS
* qp alternates, changing 1.5 ns after the clk fall, through inverters as weak as the SR latch.
* first sets the phase of the pattern, so that a run and its mirror image have opposite bits.
vqp_source qp_source 0 pulse({first*vdd} {(1-first)*vdd} 11.5n 50p 50p 9.95n 20n)
vqn_source qn_source 0 pulse({(1-first)*vdd} {first*vdd} 11.5n 50p 50p 9.95n 20n)
rqp_source qp_source qp_gate 50
rqn_source qn_source qn_gate 50
xqpn qp qp_gate 0 0 sg13_lv_nmos w=1u l=0.13u
xqpp qp qp_gate vdd vdd sg13_lv_pmos w=1u l=0.13u
xqnn qn qn_gate 0 0 sg13_lv_nmos w=1u l=0.13u
xqnp qn qn_gate vdd vdd sg13_lv_pmos w=1u l=0.13u

* BLOCKS
xsampler vinp vinn vrefp vrefn phi2 phi2d fbp fbn pre shp shn vdd 0 sampler
xintegrator shp shn vrefp vrefn phi1 phi1b eq pre v1p v1n vdd 0 integrator
xclockgen clk rst_n qp qn phi1 phi1b phi2 phi2d eq pre fbp fbn dout vdd 0 clockgen

.include $ROOT/benches/v1_load.spi

* DOUT LOAD
xdoutn dout_load dout 0 0 sg13_lv_nmos w=1u l=0.13u
xdoutp dout_load dout vdd vdd sg13_lv_pmos w=2u l=0.13u

* ROUTES BETWEEN THE BLOCKS, AS IN THE TOP NETLIST
cw_v1p v1p 0 30f
cw_v1n v1n 0 30f
cw_qp qp 0 10f
cw_qn qn 0 10f
cw_phi1 phi1 0 30f
cw_phi1b phi1b 0 30f
cw_phi2 phi2 0 30f
cw_phi2d phi2d 0 30f
cw_eq eq 0 30f
cw_fbp fbp 0 30f
cw_fbn fbn 0 30f
cw_pre pre 0 10f
cw_dout dout 0 10f

* PRELOAD
* Only v1 and the sampler's nodes are set. x and the resistor taps take the top voltage from
* the operating point, through R.
.ic v(v1p)={vcm+v1pre/2} v(v1n)={vcm-v1pre/2} v(shp)={vcm+vin/2} v(shn)={vcm-vin/2}
.ic v(xsampler.bp)={vcm} v(xsampler.bn)={vcm}
