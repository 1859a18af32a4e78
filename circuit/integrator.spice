.subckt integrator shp shn vrefp vrefn phi1 phi1b eq pre v1p v1n vdd vss

* INPUT RESISTOR, 4 x 35 kOhm A SIDE
* Placed ahead of SW_IN so the resistor's own capacitance never integrates during hold.
xrp1 shp rp1 vss rhigh w=1u l=24.6u b=0   ; 24.6 squares and the heads, 35 kOhm
xrp2 rp1 rp2 vss rhigh w=1u l=24.6u b=0
xrp3 rp2 rp3 vss rhigh w=1u l=24.6u b=0
xrp4 rp3 xp vss rhigh w=1u l=24.6u b=0
xrn1 shn rn1 vss rhigh w=1u l=24.6u b=0
xrn2 rn1 rn2 vss rhigh w=1u l=24.6u b=0
xrn3 rn2 rn3 vss rhigh w=1u l=24.6u b=0
xrn4 rn3 xn vss rhigh w=1u l=24.6u b=0

* INPUT SWITCH SW_IN
* Both halves work at 0.6 V, close to threshold at ss, 1.08 V, -20 C.
* 20 um each keeps the on-resistance near 5 kOhm there, 2.5 % of R.
xswpn xp phi1 v1p vss sg13_lv_nmos w=20u l=0.13u
xswpp xp phi1b v1p vdd sg13_lv_pmos w=20u l=0.13u
xswnn xn phi1 v1n vss sg13_lv_nmos w=20u l=0.13u
xswnp xn phi1b v1n vdd sg13_lv_pmos w=20u l=0.13u

* INTEGRATION CAPACITOR C1, 8 x 1.25 PF A SIDE
* Magic's MIM generator stops at 30 um a side, so the units are 28.8 um squares.
xc1p1 v1p vss cap_cmim w=28.8u l=28.8u   ; 1.24 pF at 1.5 fF/um2
xc1p2 v1p vss cap_cmim w=28.8u l=28.8u
xc1p3 v1p vss cap_cmim w=28.8u l=28.8u
xc1p4 v1p vss cap_cmim w=28.8u l=28.8u
xc1p5 v1p vss cap_cmim w=28.8u l=28.8u
xc1p6 v1p vss cap_cmim w=28.8u l=28.8u
xc1p7 v1p vss cap_cmim w=28.8u l=28.8u
xc1p8 v1p vss cap_cmim w=28.8u l=28.8u
xc1n1 v1n vss cap_cmim w=28.8u l=28.8u
xc1n2 v1n vss cap_cmim w=28.8u l=28.8u
xc1n3 v1n vss cap_cmim w=28.8u l=28.8u
xc1n4 v1n vss cap_cmim w=28.8u l=28.8u
xc1n5 v1n vss cap_cmim w=28.8u l=28.8u
xc1n6 v1n vss cap_cmim w=28.8u l=28.8u
xc1n7 v1n vss cap_cmim w=28.8u l=28.8u
xc1n8 v1n vss cap_cmim w=28.8u l=28.8u

* JUNCTION AND TAP EQUALISERS
* The resistor taps hold about 5 fF a side. Left to follow the tracking C_SH tops in hold,
* they carried input charge without its feedback into C1 and raised the +0.4 V density to 0.79.
xeqn xp eq xn vss sg13_lv_nmos w=4u l=0.13u   ; x carries the SW_IN junctions
xeqp xp eqb xn vdd sg13_lv_pmos w=4u l=0.13u
xtap1n rp1 eq rn1 vss sg13_lv_nmos w=1u l=0.13u   ; settles a tap within 1 ns at slow
xtap1p rp1 eqb rn1 vdd sg13_lv_pmos w=1u l=0.13u
xtap2n rp2 eq rn2 vss sg13_lv_nmos w=1u l=0.13u
xtap2p rp2 eqb rn2 vdd sg13_lv_pmos w=1u l=0.13u
xtap3n rp3 eq rn3 vss sg13_lv_nmos w=1u l=0.13u
xtap3p rp3 eqb rn3 vdd sg13_lv_pmos w=1u l=0.13u
xeqin eqb eq vss vss sg13_lv_nmos w=1u l=0.13u   ; local inverter, 7 um of PMOS gates
xeqip eqb eq vdd vdd sg13_lv_pmos w=2u l=0.13u

* PRESET DIVIDER, 2 x 2 KOHM, GATED AT THE REFERENCE ENDS
* The switches sit where their gate drive is full, at 1.0 V and 0.2 V. The NMOS drive is
* vdd - vrefn and the PMOS drive vrefp, so at 1.08 V the NMOS weakens alone. Both are kept
* to a few hundred ohms against the 2 kOhm legs, so that mid stays within 11 mV of 0.6 V.
xpretop vrefp preb dtop vdd sg13_lv_pmos w=12u l=0.13u   ; 210 to 280 ohm over corners
xrtop dtop mid vss rhigh w=1u l=1.3u b=0
xrbot mid dbot vss rhigh w=1u l=1.3u b=0
xprebot dbot pre vrefn vss sg13_lv_nmos w=4.5u l=0.13u   ; 210 ohm at tt, 370 ohm at ss, 1.08 V, -20 C
xprein preb pre vss vss sg13_lv_nmos w=1u l=0.13u   ; local inverter
xpreip preb pre vdd vdd sg13_lv_pmos w=2u l=0.13u

* PRESET TIES TO THE MIDPOINT
* Near 0.6 V the 20 um halves measure 5 kOhm at slow, so after 16 preset cycles v1 is still
* about 20 mV short of mid there.
xtv1pn mid pre v1p vss sg13_lv_nmos w=20u l=0.13u
xtv1pp mid preb v1p vdd sg13_lv_pmos w=20u l=0.13u
xtv1nn mid pre v1n vss sg13_lv_nmos w=20u l=0.13u
xtv1np mid preb v1n vdd sg13_lv_pmos w=20u l=0.13u
xtxpn mid pre xp vss sg13_lv_nmos w=1u l=0.13u   ; x carries femtofarads only
xtxpp mid preb xp vdd sg13_lv_pmos w=1u l=0.13u
xtxnn mid pre xn vss sg13_lv_nmos w=1u l=0.13u
xtxnp mid preb xn vdd sg13_lv_pmos w=1u l=0.13u

.ends integrator
