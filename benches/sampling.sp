sampler block bench: settling, boot start-up, preset, power and top swing

* SUPPLIES AND REFERENCES
* The phase buffers and the integrator load run from a steady supply. Ramped with the rest, they
* leave phi1b low for the first nanosecond, and the load switch then dumps C1 onto the tops.
vdut vdd_dut 0 pwl(0 0 2n {vdd})
vbench vdd_bench 0 {vdd}
vrp vrefp 0 pwl(0 0 2n {vrefp})
vrn vrefn 0 pwl(0 0 2n {vrefn})

* INPUT
* +0.4 V differential through preset and 16 cycles, -0.4 V in cycle 17, then -0.8 V
.param cm={(vrefp+vrefn)/2}
vsrc_p src_p 0 pwl(0 0 2n {cm+0.2} 483n {cm+0.2} 483.05n {cm-0.2} 493n {cm-0.2} 493.05n {cm-0.4})
vsrc_n src_n 0 pwl(0 0 2n {cm-0.2} 483n {cm-0.2} 483.05n {cm+0.2} 493n {cm+0.2} 493.05n {cm+0.4})
rsrc_p src_p vinp 50
rsrc_n src_n vinn 50

* PHASE DRIVERS
* clk rises at 2 ns + k x 10 ns. Preset holds for 32 cycles and is released at 321.9 ns.
.subckt phase_buffer in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends phase_buffer

vgen_phi2 gen_phi2 0 pulse(0 {vdd} 7.225n 50p 50p 4.7n 10n)
vgen_phi2d gen_phi2d 0 pulse(0 {vdd} 7.275n 50p 50p 4.7n 10n)
vgen_phi1 gen_phi1 0 pulse(0 {vdd} 322.225n 50p 50p 4.7n 10n)
vgen_phi1b gen_phi1b 0 pulse({vdd} 0 322.225n 50p 50p 4.7n 10n)
vgen_fbp gen_fbp 0 pulse(0 {vdd} 322.225n 50p 50p 4.7n 20n)
vgen_fbn gen_fbn 0 pulse(0 {vdd} 332.225n 50p 50p 4.7n 20n)
vgen_pre gen_pre 0 pwl(0 0 2n {vdd} 321.875n {vdd} 321.925n 0)
rgen_phi2 gen_phi2 in_phi2 50
rgen_phi2d gen_phi2d in_phi2d 50
rgen_phi1 gen_phi1 in_phi1 50
rgen_phi1b gen_phi1b in_phi1b 50
rgen_fbp gen_fbp in_fbp 50
rgen_fbn gen_fbn in_fbn 50
rgen_pre gen_pre in_pre 50
xbuf_phi2 in_phi2 phi2 vdd_bench 0 phase_buffer
xbuf_phi2d in_phi2d phi2d vdd_bench 0 phase_buffer
xbuf_phi1 in_phi1 phi1 vdd_bench 0 phase_buffer
xbuf_phi1b in_phi1b phi1b vdd_bench 0 phase_buffer
xbuf_fbp in_fbp fbp vdd_bench 0 phase_buffer
xbuf_fbn in_fbn fbn vdd_bench 0 phase_buffer
xbuf_pre in_pre pre vdd_bench 0 phase_buffer

* CLOCK GENERATOR WIRES
cw_phi2 phi2 0 30f
cw_phi2d phi2d 0 30f
cw_fbp fbp 0 30f
cw_fbn fbn 0 30f
cw_pre pre 0 10f

* DEVICE UNDER TEST
xdut vinp vinn vrefp vrefn phi2 phi2d fbp fbn pre shp shn vdd_dut 0 sampler

* INTEGRATOR LOAD
xr_p shp x_p 0 rhigh w=1u l=98.7u b=0
xsw_pn x_p phi1 v1p 0 sg13_lv_nmos w=4u l=0.13u
xsw_pp x_p phi1b v1p vdd_bench sg13_lv_pmos w=4u l=0.13u
xc1_p v1p 0 cap_cmim w=81.6u l=81.6u
xr_n shn x_n 0 rhigh w=1u l=98.7u b=0
xsw_nn x_n phi1 v1n 0 sg13_lv_nmos w=4u l=0.13u
xsw_np x_n phi1b v1n vdd_bench sg13_lv_pmos w=4u l=0.13u
xc1_n v1n 0 cap_cmim w=81.6u l=81.6u
.ic v(v1p)=0.6 v(v1n)=0.6   $ as the integrator preset leaves C1

.control
save v(shp) v(shn) v(src_p) v(src_n) v(vrefp) v(vrefn) v(vdd_dut) i(vdut) i(vrp) i(vrn)
save v(xdut.bp) v(xdut.bn) v(xdut.bsp_hi) v(xdut.bsp_lo) v(xdut.bsn_hi) v(xdut.bsn_lo)
tran 10p 522n 0 20p

* BOOT START-UP
* Each cycle is sampled just before phi2d rises, against the value in cycle 16 after release.
let boot_p = v(xdut.bsp_hi) - v(xdut.bsp_lo)
let boot_n = v(xdut.bsn_hi) - v(xdut.bsn_lo)
meas tran boot_p_final find boot_p at=477.2n
meas tran boot_n_final find boot_n at=477.2n
let last_low = 0
let cycle = 0
while cycle < 32
  let t_sample = 2n + cycle * 10n + 5.2n
  meas tran bp_now find boot_p at=$&t_sample
  meas tran bn_now find boot_n at=$&t_sample
  if bp_now < 0.95 * boot_p_final
    let last_low = cycle + 1
  end
  if bn_now < 0.95 * boot_n_final
    let last_low = cycle + 1
  end
  let cycle = cycle + 1
end
let boot_cycles = last_low + 1
echo "boot_cycles = $&boot_cycles"
echo "boot_final_v = $&boot_p_final"

* PRESET
meas tran bp_pre find v(xdut.bp) at=321.85n
meas tran bn_pre find v(xdut.bn) at=321.85n
meas tran refp_pre find v(vrefp) at=321.85n
meas tran refn_pre find v(vrefn) at=321.85n
let mid = (refp_pre + refn_pre) / 2
let dev_p = abs(bp_pre - mid)
let dev_n = abs(bn_pre - mid)
let bottom_preset_mv = 500 * (dev_p + dev_n + abs(dev_p - dev_n))
echo "bottom_preset_mv = $&bottom_preset_mv"

* POWER OVER 16 CYCLES
meas tran i_dut avg i(vdut) from=322n to=482n
meas tran v_dut avg v(vdd_dut) from=322n to=482n
meas tran i_refp avg i(vrp) from=322n to=482n
meas tran i_refn avg i(vrn) from=322n to=482n
let sampler_uw = -1e6 * i_dut * v_dut
let reference_uw = 1e6 * (abs(i_refp * refp_pre) + abs(i_refn * refn_pre))
echo "sampler_uw = $&sampler_uw"
echo "reference_uw = $&reference_uw"

* BOTTOM COMMON MODE AT THE SAMPLING INSTANT
let bottom_cm = (v(xdut.bp) + v(xdut.bn)) / 2
meas tran cm_0 find bottom_cm at=342.03n
meas tran cm_1 find bottom_cm at=412.03n
meas tran cm_2 find bottom_cm at=482.03n
let step_1 = cm_1 - cm_0
let step_2 = cm_2 - cm_1
let bottom_cm_mv = 1000 * (cm_2 - mid)
let bottom_cm_final_mv = 1000 * (cm_0 + step_1 * step_1 / (step_1 - step_2) - mid)
echo "bottom_cm_mv = $&bottom_cm_mv"
echo "bottom_cm_final_mv = $&bottom_cm_final_mv"

* SETTLING OF THE STEP IN CYCLE 17
* The time constant is taken between 50 % and 10 % of the 0.8 V step, clear of the switch turn-on.
let top_diff = v(shp) - v(shn)
let source_diff = v(src_p) - v(src_n)
meas tran final_diff find source_diff at=491.98n
let level_1 = final_diff + 0.4
let level_2 = final_diff + 0.08
meas tran t_level_1 when top_diff=$&level_1 fall=1 from=487.4n to=492n
meas tran t_level_2 when top_diff=$&level_2 fall=1 from=487n to=492n
let tau_ns = 1e9 * (t_level_2 - t_level_1) / ln(5)
meas tran sampled_diff find top_diff at=491.98n
let settle_error_mv = 1000 * abs(sampled_diff - final_diff)
echo "tau_ns = $&tau_ns"
echo "settle_error_mv = $&settle_error_mv"

* TOP SWING AT FULL SCALE, CYCLES 19 AND 20
meas tran shp_min min v(shp) from=502.3n to=521.9n
meas tran shn_min min v(shn) from=502.3n to=521.9n
meas tran shp_max max v(shp) from=502.3n to=521.9n
meas tran shn_max max v(shn) from=502.3n to=521.9n
let top_min_v = (shp_min + shn_min - abs(shp_min - shn_min)) / 2
let top_max_v = (shp_max + shn_max + abs(shp_max - shn_max)) / 2
echo "top_min_v = $&top_min_v"
echo "top_max_v = $&top_max_v"
.endc

.end
