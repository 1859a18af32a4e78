Agatrickle clock generator with its loads
.param vcm=0.6

* SUPPLIES, RAMPED
* The clock generator has its own source, so its current is measured alone.
vdut vdd_dut 0 pwl(0 0 2n {vdd})
vload vdd_load 0 pwl(0 0 2n {vdd})
vmid mid 0 pwl(0 0 2n {vcm})

* CLOCK AND PRESET
* clk rises at 5 ns + k * 10 ns. rst_n is released in the middle of a clk high phase after
* 32 cycles, where a phase gated straight from rst_n would start a runt phi1. The first
* whole phi1 then starts at 335 ns.
vclk_source clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_source clk 50
vrst_source rst_source 0 pwl(0 0 327.5n 0 327.55n {vdd})
rrst rst_source rst_n 50

* LATCH OUTPUTS
* qp toggles every other cycle, 1.5 ns after the clk fall, through an inverter as weak as the SR latch.
vqp_source qp_source 0 pulse({vdd} 0 11.5n 50p 50p 19.95n 40n)
vqn_source qn_source 0 pulse(0 {vdd} 11.5n 50p 50p 19.95n 40n)
xqpn qp qp_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
xqpp qp qp_source vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u
xqnn qn qn_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
xqnp qn qn_source vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u

xdut clk rst_n qp qn phi1 phi1b phi2 phi2d eq pre fbp fbn dout vdd_dut 0 clockgen

* ROUTES ACROSS THE MIM FIELD, AS IN THE TOP NETLIST
cw_phi1 phi1 0 30f
cw_phi1b phi1b 0 30f
cw_phi2 phi2 0 30f
cw_phi2d phi2d 0 30f
cw_eq eq 0 30f
cw_fbp fbp 0 30f
cw_fbn fbn 0 30f
cw_pre pre 0 10f
cw_dout dout 0 10f
cw_qp qp 0 10f
cw_qn qn 0 10f

* PHI1 AND PHI1B LOADS, SW_IN HALVES
xlsw1 mid phi1 mid 0 sg13_lv_nmos w=20u l=0.13u
xlsw2 mid phi1 mid 0 sg13_lv_nmos w=20u l=0.13u
xlsw3 mid phi1b mid vdd_load sg13_lv_pmos w=20u l=0.13u
xlsw4 mid phi1b mid vdd_load sg13_lv_pmos w=20u l=0.13u

* EQ LOAD, EQUALISER GATES
xleq1 mid eq mid 0 sg13_lv_nmos w=4u l=0.13u
xleqin eq_load_n eq 0 0 sg13_lv_nmos w=1u l=0.13u
xleqip eq_load_n eq vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
xleq2 mid eq_load_n mid vdd_load sg13_lv_pmos w=4u l=0.13u
xleq3 mid eq mid 0 sg13_lv_nmos w=3u l=0.13u   ; tap equalisers
xleq4 mid eq_load_n mid vdd_load sg13_lv_pmos w=3u l=0.13u

* PHI2 LOAD, COMPARATOR CLOCK AND BOTTOM SHORT
xlct 0 phi2 0 0 sg13_lv_nmos w=3u l=0.13u
xlcr vdd_load phi2 vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
xlbsn mid phi2 mid 0 sg13_lv_nmos w=2u l=0.13u   ; short gate controls
xlbsp mid phi2 mid vdd_load sg13_lv_pmos w=2u l=0.13u
xlbsin phi2_load_n phi2 0 0 sg13_lv_nmos w=1u l=0.13u
xlbsip phi2_load_n phi2 vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
xlbs2 mid phi2_load_n mid 0 sg13_lv_nmos w=4u l=0.13u   ; short pulldowns

* PHI2D LOAD, BOOTSTRAP CONTROLS AND THE LOCAL INVERTER
xlbcn mid phi2d mid 0 sg13_lv_nmos w=2u l=0.13u
xlbcp mid phi2d mid vdd_load sg13_lv_pmos w=2u l=0.13u
xlbdin phi2d_load_n phi2d 0 0 sg13_lv_nmos w=1u l=0.13u
xlbdip phi2d_load_n phi2d vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
xlbd2 mid phi2d_load_n mid 0 sg13_lv_nmos w=8u l=0.13u   ; boot and gate pulldowns
xlbd3n comp_load_n phi2d_load_n 0 0 sg13_lv_nmos w=1u l=0.13u   ; compensation driver
xlbd3p comp_load_n phi2d_load_n vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u

* FBP AND FBN LOADS, BOTTOM-PLATE SWITCHES
xlfp1 mid fbp mid 0 sg13_lv_nmos w=12u l=0.13u
xlfp3n fbp_load_n fbp 0 0 sg13_lv_nmos w=3u l=0.13u
xlfp3p fbp_load_n fbp vdd_load vdd_load sg13_lv_pmos w=6u l=0.13u
xlfp5 mid fbp_load_n mid vdd_load sg13_lv_pmos w=24u l=0.13u
xlfn1 mid fbn mid 0 sg13_lv_nmos w=12u l=0.13u
xlfn3n fbn_load_n fbn 0 0 sg13_lv_nmos w=3u l=0.13u
xlfn3p fbn_load_n fbn vdd_load vdd_load sg13_lv_pmos w=6u l=0.13u
xlfn5 mid fbn_load_n mid vdd_load sg13_lv_pmos w=24u l=0.13u

* PRE LOAD, INTEGRATOR AND SAMPLER PRESET SWITCHES
xlpr1 mid pre mid 0 sg13_lv_nmos w=20u l=0.13u
xlpr2 mid pre mid 0 sg13_lv_nmos w=20u l=0.13u
xlpr3 mid pre mid 0 sg13_lv_nmos w=10u l=0.13u
xlpr4 mid pre mid 0 sg13_lv_nmos w=2u l=0.13u
xlpr5 mid pre mid 0 sg13_lv_nmos w=2u l=0.13u
xlprin pre_load_n pre 0 0 sg13_lv_nmos w=1u l=0.13u
xlprip pre_load_n pre vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u

* DOUT LOAD, DECIMATOR INPUT
xldn dout_load_n dout 0 0 sg13_lv_nmos w=1u l=0.13u
xldp dout_load_n dout vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u

.csparam supply={vdd}
.control
save v(clk) v(rst_n) v(qp) v(qn) v(phi1) v(phi1b) v(phi2) v(phi2d) v(eq) v(pre) v(fbp) v(fbn) v(dout) i(vdut)
tran 10p 497n 0 50p

let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* PRESET
meas tran phi1_preset_max max v(phi1) from=3n to=335n
meas tran phi1b_preset_min min v(phi1b) from=3n to=335n
meas tran eq_preset_min min v(eq) from=3n to=335n
meas tran fbp_preset_max max v(fbp) from=3n to=335n
meas tran fbn_preset_max max v(fbn) from=3n to=335n
meas tran dout_preset_max max v(dout) from=3n to=335n
meas tran pre_preset_min min v(pre) from=3n to=327n
meas tran pre_run_max max v(pre) from=329n to=497n
meas tran phi2_rise30 when v(phi2)=$&half rise=30
let preset_ok = phi1_preset_max lt low and phi1b_preset_min gt high and eq_preset_min gt high
let preset_ok = preset_ok and fbp_preset_max lt low and fbn_preset_max lt low and dout_preset_max lt low
let preset_ok = preset_ok and pre_preset_min gt high and pre_run_max lt low and phi2_rise30 lt 327e-9

* PHASES, 16 CYCLES AFTER RELEASE
let t1_min = 1
let t1_first = 0
let gap_rise_min = 1
let gap_fall_min = 1
let eq_lead_max = -1
let eq_lead_min = 1
let eq_lag_min = 1
let phi2d_lag_min = 1
let phi2d_lag_max = -1
let fb_ok = 1
let cycle = 0
while cycle lt 16
  let start = 334e-9 + cycle*10e-9
  let middle1 = start + 3.5e-9
  let middle2 = start + 8.5e-9
  let finish = start + 10e-9
  meas tran phi2_fall when v(phi2)=$&half fall=1 td=$&start
  meas tran phi2d_fall when v(phi2d)=$&half fall=1 td=$&start
  meas tran eq_fall when v(eq)=$&half fall=1 td=$&start
  meas tran phi1_rise when v(phi1)=$&half rise=1 td=$&start
  meas tran phi1_fall when v(phi1)=$&half fall=1 td=$&start
  meas tran eq_rise when v(eq)=$&half rise=1 td=$&start
  meas tran phi2_rise when v(phi2)=$&half rise=1 td=$&start
  let t1 = phi1_fall - phi1_rise
  let gap_rise = phi1_rise - phi2d_fall
  let gap_fall = phi2_rise - phi1_fall
  let eq_lead = phi1_rise - eq_fall
  let eq_lag = eq_rise - phi1_fall
  let phi2d_lag = phi2d_fall - phi2_fall
  if cycle = 0
    let t1_first = t1
  else
    if t1 lt t1_min
      let t1_min = t1
    end
  end
  if gap_rise lt gap_rise_min
    let gap_rise_min = gap_rise
  end
  if gap_fall lt gap_fall_min
    let gap_fall_min = gap_fall
  end
  if eq_lead gt eq_lead_max
    let eq_lead_max = eq_lead
  end
  if eq_lead lt eq_lead_min
    let eq_lead_min = eq_lead
  end
  if eq_lag lt eq_lag_min
    let eq_lag_min = eq_lag
  end
  if phi2d_lag lt phi2d_lag_min
    let phi2d_lag_min = phi2d_lag
  end
  if phi2d_lag gt phi2d_lag_max
    let phi2d_lag_max = phi2d_lag
  end

  meas tran phi1_at find v(phi1) at=$&middle1
  meas tran qp_at find v(qp) at=$&middle1
  meas tran qn_at find v(qn) at=$&middle1
  meas tran fbp_at find v(fbp) at=$&middle1
  meas tran fbn_at find v(fbn) at=$&middle1
  let fbp_want = phi1_at gt half and qp_at gt half
  let fbn_want = phi1_at gt half and qn_at gt half
  let fbp_got = fbp_at gt high
  let fbn_got = fbn_at gt high
  if fbp_at gt low and fbp_at lt high
    let fb_ok = 0
  end
  if fbn_at gt low and fbn_at lt high
    let fb_ok = 0
  end
  if fbp_got ne fbp_want or fbn_got ne fbn_want
    let fb_ok = 0
  end
  meas tran fbp_off max v(fbp) from=$&middle2 to=$&finish
  meas tran fbn_off max v(fbn) from=$&middle2 to=$&finish
  if fbp_off gt low or fbn_off gt low
    let fb_ok = 0
  end
  let cycle = cycle + 1
end

* FIRST PHI1 AFTER RELEASE
meas tran phi1_first_max max v(phi1) from=336n to=339n
if phi1_first_max lt high or t1_first lt t1_min - 5e-12
  let preset_ok = 0
end

* CLK TO DOUT, EVERY EDGE OF DOUT AFTER RELEASE
let clk_to_dout_min = 1
let clk_to_dout_max = -1
let edge = 1
while edge le 7
  meas tran dout_cross when v(dout)=$&half cross=$&edge td=335n
  let before = dout_cross - 3e-9
  meas tran clk_to_dout trig v(clk) val=$&half rise=1 td=$&before targ v(dout) val=$&half cross=1 td=$&before
  if clk_to_dout lt clk_to_dout_min
    let clk_to_dout_min = clk_to_dout
  end
  if clk_to_dout gt clk_to_dout_max
    let clk_to_dout_max = clk_to_dout
  end
  let edge = edge + 1
end

* SUPPLY POWER, 16 CYCLES AFTER RELEASE
meas tran supply_current avg i(vdut) from=335n to=495n

let t1_ns = t1_min*1e9
let gap_rise_ns = gap_rise_min*1e9
let gap_fall_ns = gap_fall_min*1e9
let eq_lead_ps = eq_lead_max*1e12
let eq_lead_min_ps = eq_lead_min*1e12
let eq_lag_ps = eq_lag_min*1e12
let phi2d_lag_ps = phi2d_lag_max*1e12
let phi2d_lag_min_ps = phi2d_lag_min*1e12
let clk_to_dout_min_ps = clk_to_dout_min*1e12
let clk_to_dout_max_ps = clk_to_dout_max*1e12
let clockgen_uw = -supply_current*supply*1e6
echo "t1_ns = $&t1_ns"
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "eq_lead_ps = $&eq_lead_ps"
echo "eq_lead_min_ps = $&eq_lead_min_ps"
echo "eq_lag_ps = $&eq_lag_ps"
echo "phi2d_lag_ps = $&phi2d_lag_ps"
echo "phi2d_lag_min_ps = $&phi2d_lag_min_ps"
echo "clk_to_dout_min_ps = $&clk_to_dout_min_ps"
echo "clk_to_dout_max_ps = $&clk_to_dout_max_ps"
echo "fb_ok = $&fb_ok"
echo "preset_ok = $&preset_ok"
echo "clockgen_uw = $&clockgen_uw"
.endc
.end
