.subckt sampler vinp vinn vrefp vrefn phi2 phi2d fbp fbn pre shp shn vdd vss

* SAMPLING CAPACITORS
xcsp1 shp bp cap_cmim w=40.8u l=40.8u   ; 2.5 pF unit, four a side
xcsp2 shp bp cap_cmim w=40.8u l=40.8u
xcsp3 shp bp cap_cmim w=40.8u l=40.8u
xcsp4 shp bp cap_cmim w=40.8u l=40.8u
xcsn1 shn bn cap_cmim w=40.8u l=40.8u
xcsn2 shn bn cap_cmim w=40.8u l=40.8u
xcsn3 shn bn cap_cmim w=40.8u l=40.8u
xcsn4 shn bn cap_cmim w=40.8u l=40.8u

* LOCAL CLOCK INVERTERS
* phi2db carries only gates, so the top switches are off before fbp or fbn moves the bottoms.
* With the compensation caps on it, phi2db rose in 0.7 ns at slow and the top switches still
* conducted while the bottoms swung, which moved the bottom common mode with the input.
xphi2d_inv_n phi2db phi2d vss vss sg13_lv_nmos w=1u l=0.13u   ; boot gates
xphi2d_inv_p phi2db phi2d vdd vdd sg13_lv_pmos w=2u l=0.13u
xcomp_buf1n comp_n phi2db vss vss sg13_lv_nmos w=1u l=0.13u   ; compensation driver, off the phi2d net
xcomp_buf1p comp_n phi2db vdd vdd sg13_lv_pmos w=2u l=0.13u
xcomp_buf2n comp_drive comp_n vss vss sg13_lv_nmos w=2u l=0.13u   ; 70 fF
xcomp_buf2p comp_drive comp_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xphi2_inv_n phi2b phi2 vss vss sg13_lv_nmos w=1u l=0.13u      ; short pulldowns
xphi2_inv_p phi2b phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u

* TOP SWITCH, PLUS SIDE
xsample_p vinp gate_p shp vss sg13_lv_nmos w=20u l=0.13u        ; tau 1.4 ns at slow with the 50 ohm source
xboot_in_p vinp gate_p bsp_lo vss sg13_lv_nmos w=4u l=0.13u     ; lifts the boot bottom to vin
xboot_gnd_p bsp_lo phi2db vss vss sg13_lv_nmos w=2u l=0.13u
xboot_chg_p vdd gate_p bsp_hi bsp_hi sg13_lv_pmos w=4u l=0.13u  ; recharges the boot cap within one phase
xboot_pass_p gate_p boot_ctl_p bsp_hi bsp_hi sg13_lv_pmos w=6u l=0.13u   ; gate rise under 100 ps
xctl_up_p boot_ctl_p gate_p bsp_hi bsp_hi sg13_lv_pmos w=1u l=0.13u
xctl_off_p boot_ctl_p phi2d vdd bsp_hi sg13_lv_pmos w=1u l=0.13u
xctl_dn_p boot_ctl_p phi2d bsp_lo vss sg13_lv_nmos w=1u l=0.13u
xgate_cas_p gate_p vdd cascode_p vss sg13_lv_nmos w=2u l=0.13u  ; keeps the pulldown below vdd
xgate_off_p cascode_p phi2db vss vss sg13_lv_nmos w=2u l=0.13u  ; slow fall sends channel charge to the source
xcboot_p bsp_hi bsp_lo cap_cmim w=25.6u l=25.6u                 ; 0.98 pF, about 7x its gate load

* TOP SWITCH, MINUS SIDE
xsample_n vinn gate_n shn vss sg13_lv_nmos w=20u l=0.13u
xboot_in_n vinn gate_n bsn_lo vss sg13_lv_nmos w=4u l=0.13u
xboot_gnd_n bsn_lo phi2db vss vss sg13_lv_nmos w=2u l=0.13u
xboot_chg_n vdd gate_n bsn_hi bsn_hi sg13_lv_pmos w=4u l=0.13u
xboot_pass_n gate_n boot_ctl_n bsn_hi bsn_hi sg13_lv_pmos w=6u l=0.13u
xctl_up_n boot_ctl_n gate_n bsn_hi bsn_hi sg13_lv_pmos w=1u l=0.13u
xctl_off_n boot_ctl_n phi2d vdd bsn_hi sg13_lv_pmos w=1u l=0.13u
xctl_dn_n boot_ctl_n phi2d bsn_lo vss sg13_lv_nmos w=1u l=0.13u
xgate_cas_n gate_n vdd cascode_n vss sg13_lv_nmos w=2u l=0.13u
xgate_off_n cascode_n phi2db vss vss sg13_lv_nmos w=2u l=0.13u
xcboot_n bsn_hi bsn_lo cap_cmim w=25.6u l=25.6u

* BOTTOM SHORT
* At 0.6 V a transmission gate is nearly off at the slow corner (5 kohm for 20 um + 20 um), so the
* short is two NMOS halves whose gates are lifted from the boot capacitors of the two top switches.
* Their gate charge then comes from vin and vdd, never from the floating bottom plates.
xshort_p bp short_p bn vss sg13_lv_nmos w=14u l=0.13u           ; gate at vinp + vdd
xshort_n bp short_n bn vss sg13_lv_nmos w=14u l=0.13u           ; gate at vinn + vdd
xshort_pass_p short_p short_ctl_p bsp_hi bsp_hi sg13_lv_pmos w=4u l=0.13u
xshort_up_p short_ctl_p short_p bsp_hi bsp_hi sg13_lv_pmos w=1u l=0.13u
xshort_ctl_off_p short_ctl_p phi2 vdd bsp_hi sg13_lv_pmos w=1u l=0.13u
xshort_dn_p short_ctl_p phi2 bsp_lo vss sg13_lv_nmos w=1u l=0.13u
xshort_cas_p short_p vdd short_cascode_p vss sg13_lv_nmos w=2u l=0.13u
xshort_off_p short_cascode_p phi2b vss vss sg13_lv_nmos w=2u l=0.13u
xshort_pass_n short_n short_ctl_n bsn_hi bsn_hi sg13_lv_pmos w=4u l=0.13u
xshort_up_n short_ctl_n short_n bsn_hi bsn_hi sg13_lv_pmos w=1u l=0.13u
xshort_ctl_off_n short_ctl_n phi2 vdd bsn_hi sg13_lv_pmos w=1u l=0.13u
xshort_dn_n short_ctl_n phi2 bsn_lo vss sg13_lv_nmos w=1u l=0.13u
xshort_cas_n short_n vdd short_cascode_n vss sg13_lv_nmos w=2u l=0.13u
xshort_off_n short_cascode_n phi2b vss vss sg13_lv_nmos w=2u l=0.13u

* BOTTOM COMMON MODE
* The 2 x 500 kohm divider is built as one 2 x 1 Mohm string per bottom plate, so both plates
* see it equally and no switch injects into it.
xhold_up_p vrefp bp vss rhigh w=0.5u l=338u                     ; 1 Mohm
xhold_dn_p bp vrefn vss rhigh w=0.5u l=338u
xhold_up_n vrefp bn vss rhigh w=0.5u l=338u
xhold_dn_n bn vrefn vss rhigh w=0.5u l=338u

* BOTTOM ANCHOR IN TRACK
* The strings alone left the bottom common mode 55 mV off the midpoint at zero input (tt), because
* switch charge a cycle beats their 250 kohm. In track the shorted bottoms now also meet a 20 kohm
* midpoint, held by 1 pF between cycles. Both plates have their own switch, so the two inject alike.
* The switches take their gates from the short's boot nodes, because a transmission gate at 0.6 V
* is tens of kilohms at slow and left the anchor 40 mV away from the bottoms.
xanchor_up vrefp anchor vss rhigh w=1u l=28u                    ; 40 kohm a leg, 8 uW from the references
xanchor_dn anchor vrefn vss rhigh w=1u l=28u
xanchor_cap anchor vss cap_cmim w=25.6u l=25.6u                 ; 0.98 pF, 20 ns with the legs
xanchor_p bp short_p anchor vss sg13_lv_nmos w=2u l=0.13u       ; gate at vinp + vdd in track
xanchor_n bn short_n anchor vss sg13_lv_nmos w=2u l=0.13u

* Each top switch leaves about 20 fC on its floating top at phi2d fall. The next phi1 turns it into
* bottom-plate charge, and with only the bottom parasitics to restore it the bottom common mode
* settles about 90 mV high at tt. comp_drive couples the opposite charge into each bottom to cancel
* it. It falls in track, so that charge stays, and rises while the bottoms are reset by the feedback
* switches. The top switch charge grows with vdd - Vt, so a small NMOS gate beside each MIM adds
* charge at fast and almost none at slow.
xcomp_p comp_drive bp cap_cmim w=4.45u l=4.45u                  ; 31 fF
xcomp_n comp_drive bn cap_cmim w=4.45u l=4.45u
xcompm_p bp comp_drive bp vss sg13_lv_nmos w=2u l=0.5u          ; 7 fC at fast, 3 fC at slow
xcompm_n bn comp_drive bn vss sg13_lv_nmos w=2u l=0.5u

* FEEDBACK DRIVERS
* The feedback reaches C1 only for the part of phi1 that the bottoms have settled. With 4 um
* switches they lagged SW_IN by about 0.35 ns, and the feedback came out 8 % weaker than the input.
xfb_inv_pn fbpb fbp vss vss sg13_lv_nmos w=3u l=0.13u   ; drives the 24 um PMOS gate
xfb_inv_pp fbpb fbp vdd vdd sg13_lv_pmos w=6u l=0.13u
xfb_inv_nn fbnb fbn vss vss sg13_lv_nmos w=3u l=0.13u
xfb_inv_np fbnb fbn vdd vdd sg13_lv_pmos w=6u l=0.13u
xfb_low_p bp fbp vrefn vss sg13_lv_nmos w=12u l=0.13u   ; bottom time constant about 70 ps at tt
xfb_high_n bn fbpb vrefp vdd sg13_lv_pmos w=24u l=0.13u   ; 2x the NMOS for a similar settling
xfb_low_n bn fbn vrefn vss sg13_lv_nmos w=12u l=0.13u
xfb_high_p bp fbnb vrefp vdd sg13_lv_pmos w=24u l=0.13u

* PRESET
* The gating switches sit at the reference ends, where both are fully on. The PMOS is 2.8x the
* NMOS so that their on-resistances stay within about 20 ohm over corners, which is 0.8 mV at the
* midpoint of 5 kohm legs.
xpre_inv_n preb pre vss vss sg13_lv_nmos w=2u l=0.13u
xpre_inv_p preb pre vdd vdd sg13_lv_pmos w=4u l=0.13u
xpre_up_p pre_hi_p preb vrefp vdd sg13_lv_pmos w=28u l=0.13u
xpre_rup_p pre_hi_p bp vss rhigh w=1u l=3.42u                   ; 5 kohm
xpre_rdn_p bp pre_lo_p vss rhigh w=1u l=3.42u
xpre_dn_p pre_lo_p pre vrefn vss sg13_lv_nmos w=10u l=0.13u
xpre_up_n pre_hi_n preb vrefp vdd sg13_lv_pmos w=28u l=0.13u
xpre_rup_n pre_hi_n bn vss rhigh w=1u l=3.42u
xpre_rdn_n bn pre_lo_n vss rhigh w=1u l=3.42u
xpre_dn_n pre_lo_n pre vrefn vss sg13_lv_nmos w=10u l=0.13u

* WIRE LOADS
cw_shp shp vss 20f            ; top plate route to the integrator
cw_shn shn vss 20f
cw_bp bp vss 130f             ; MIM bottom plate over substrate
cw_bn bn vss 130f
cw_anchor anchor vss 5f          ; divider to the anchor switches
cw_bsp_lo bsp_lo vss 16f      ; boot MIM bottom plate
cw_bsn_lo bsn_lo vss 16f
cw_gate_p gate_p vss 5f       ; switch gate strap
cw_gate_n gate_n vss 5f
cw_short_p short_p vss 5f     ; short gate strap
cw_short_n short_n vss 5f
.ends sampler
