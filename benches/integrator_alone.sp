Agatrickle integrator alone, hold drift at zero input
.param vcm=0.6 half={(vrefp-vrefn)/2}

.include $ROOT/benches/supply_held.spi

* C_SH TOPS
* Each top is 10 pF driven through 10 ohm, as the feedback drivers hold the bottoms in the loop.
* The feedback step alternates in sign from cycle to cycle and starts 0.35 ns after each clk rise,
* ahead of SW_IN at every corner. The top returns to the input from 0.8 ns after the clk fall,
* once eq has closed, as phi2 follows eq in the loop. The top is held through phi1, where the
* loop's droops by about 1 % of the step as charge leaves it.
vtopp_input topp_input 0 {vcm}
vtopp_up topp_up topp_input pulse(0 {half} 5.35n 50p 300p 5.4n 20n)
vtopp_down topp_source topp_up pulse(0 {-half} 15.35n 50p 300p 5.4n 20n)
rtopp topp_source shp 10
cshp shp 0 10p
vtopn_input topn_input 0 {vcm}
vtopn_down topn_down topn_input pulse(0 {-half} 5.35n 50p 300p 5.4n 20n)
vtopn_up topn_source topn_down pulse(0 {half} 15.35n 50p 300p 5.4n 20n)
rtopn topn_source shn 10
cshn shn 0 10p

* PHASES
* One clock source through 50 ohm, with clk rising at 5 ns + k * 10 ns, and inverter chains
* whose last stage is sized as the clock generator's output stage. A weak pull-up in each chain
* delays the phi1 start as the clock generator's start delay does, and eq, one stage shorter,
* opens just ahead of phi1. A third weak pull-up holds eq open until both halves of SW_IN are off.
vclk_source clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_source clk 50
xclkbn clkb clk 0 0 sg13_lv_nmos w=1.5u l=0.13u
xclkbp clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u
xstartn phi1_start clkb 0 0 sg13_lv_nmos w=1u l=0.13u
xstartp phi1_start clkb vdd vdd sg13_lv_pmos w=0.3u l=0.7u   ; slow rise, the phi1 start delay
xstartbn phi1_start_n phi1_start 0 0 sg13_lv_nmos w=1u l=0.13u
xstartbp phi1_start_n phi1_start vdd vdd sg13_lv_pmos w=2u l=0.13u
xrequestn phi1_request phi1_start_n 0 0 sg13_lv_nmos w=1u l=0.13u
xrequestp phi1_request phi1_start_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xphi1an phi1_n phi1_request 0 0 sg13_lv_nmos w=3.5u l=0.13u
xphi1ap phi1_n phi1_request vdd vdd sg13_lv_pmos w=3u l=0.13u
xphi1n phi1 phi1_n 0 0 sg13_lv_nmos w=4u l=0.13u
xphi1p phi1 phi1_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xphi1ban phi1_copy phi1_n 0 0 sg13_lv_nmos w=2u l=0.13u
xphi1bap phi1_copy phi1_n vdd vdd sg13_lv_pmos w=3u l=0.13u
xphi1bn phi1b phi1_copy 0 0 sg13_lv_nmos w=5u l=0.13u
xphi1bp phi1b phi1_copy vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xholdn eq_hold clk 0 0 sg13_lv_nmos w=1.5u l=0.13u
xholdp eq_hold clk vdd vdd sg13_lv_pmos w=0.3u l=0.45u   ; slow rise, eq closes after SW_IN opens
xeqstartn eq_start eq_hold 0 0 sg13_lv_nmos w=1u l=0.13u
xeqstartp eq_start eq_hold vdd vdd sg13_lv_pmos w=0.3u l=0.7u   ; slow rise, as the phi1 start
xeqstartbn eq_start_n eq_start 0 0 sg13_lv_nmos w=1u l=0.13u
xeqstartbp eq_start_n eq_start vdd vdd sg13_lv_pmos w=2u l=0.13u
xeqan eq_n eq_start_n 0 0 sg13_lv_nmos w=1.5u l=0.13u
xeqap eq_n eq_start_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xeqn eq eq_n 0 0 sg13_lv_nmos w=3u l=0.13u
xeqp eq eq_n vdd vdd sg13_lv_pmos w=3u l=0.13u

* pre stays low, because the preset would wipe the preload of v1.
vpre_source pre_source 0 0
rpre pre_source pre_in 50
xprean pre_n pre_in 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpreap pre_n pre_in vdd vdd sg13_lv_pmos w=1u l=0.13u
xpren pre pre_n 0 0 sg13_lv_nmos w=2u l=0.13u
xprep pre pre_n vdd vdd sg13_lv_pmos w=4u l=0.13u

* INTEGRATOR
xintegrator shp shn vrefp vrefn phi1 phi1b eq pre v1p v1n vdd 0 integrator

.include $ROOT/benches/v1_load.spi

* ROUTES BETWEEN THE BLOCKS, AS IN THE TOP NETLIST
cw_v1p v1p 0 30f
cw_v1n v1n 0 30f
cw_phi1 phi1 0 30f
cw_phi1b phi1b 0 30f
cw_eq eq 0 30f
cw_pre pre 0 10f

* PRELOAD
.ic v(v1p)={vcm} v(v1n)={vcm}

.control
save v(phi1) v(v1p) v(v1n)
option reltol=1e-5
tran 0.1n 47n 0 0.1n
wrdata integrator_alone.txt v(phi1) v(v1p) v(v1n)
echo cpu_seconds = `python3 $ROOT/agatrickle/cpu.py --ancestor ngspice`
.endc
.end
