.subckt clockgen clk rst_n qp qn phi1 phi1b phi2 phi2d eq pre fbp fbn dout vdd vss

* CLOCK INPUT
xclkbn clkb clk vss vss sg13_lv_nmos w=1.5u l=0.13u   ; starts the phi2 fall
xclkbp clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u
xclkdn clkbuf clkb vss vss sg13_lv_nmos w=1u l=0.13u   ; fanout about 4
xclkdp clkbuf clkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* PRESET BUFFER
* pre follows rst_n at once. Only phi1 waits for the release flop.
xrstn rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum
xrstp rst rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xpreinn pre_n rst vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum
xpreinp pre_n rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xpren pre pre_n vss vss sg13_lv_nmos w=2u l=0.13u   ; static, 90 fF in a few hundred ps
xprep pre pre_n vdd vdd sg13_lv_pmos w=4u l=0.13u

* RELEASE FLOP, FALLING EDGE, D TIED HIGH
* run changes only while clk is low. A release at the clk fall may leave it undecided,
* but it then has half a period to settle before the next phi1 can start.
xrmtn vdd clkbuf run_master vss sg13_lv_nmos w=0.5u l=0.13u   ; master input gate
xrmtp vdd clkb run_master vdd sg13_lv_pmos w=0.5u l=0.13u
xrmna1 run_master_n run_master run_master_stack vss sg13_lv_nmos w=0.5u l=0.13u   ; clear NAND
xrmna2 run_master_stack rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xrmnp1 run_master_n run_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrmnp2 run_master_n rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrmfn run_master_fb run_master_n vss vss sg13_lv_nmos w=0.5u l=0.13u   ; keeper
xrmfp run_master_fb run_master_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrmkn run_master_fb clkb run_master vss sg13_lv_nmos w=0.5u l=0.13u
xrmkp run_master_fb clkbuf run_master vdd sg13_lv_pmos w=0.5u l=0.13u
xrstn1 run_master_n clkb run_slave_n vss sg13_lv_nmos w=0.5u l=0.13u   ; slave input gate
xrstp1 run_master_n clkbuf run_slave_n vdd sg13_lv_pmos w=0.5u l=0.13u
xrsn1 run run_slave_n vss vss sg13_lv_nmos w=0.5u l=0.13u   ; clear NOR
xrsn2 run rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xrsp1 run run_slave_n run_slave_stack vdd sg13_lv_pmos w=1u l=0.13u   ; stacked pull-up
xrsp2 run_slave_stack rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xrsfn run_slave_fb run vss vss sg13_lv_nmos w=0.5u l=0.13u   ; keeper
xrsfp run_slave_fb run vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrskn run_slave_fb clkbuf run_slave_n vss sg13_lv_nmos w=0.5u l=0.13u
xrskp run_slave_fb clkb run_slave_n vdd sg13_lv_pmos w=0.5u l=0.13u

* PHI2 AND PHI2D
* The two skewed inverters delay only the phi2d fall, which must trail phi2 by 30 to 100 ps.
* phi2 waits for a copy of eq, so it closes only after both halves of SW_IN are open.
xp2na1 phi2_n clkb phi2_stack vss sg13_lv_nmos w=3u l=0.13u   ; phi2 rise sets the phi1 to phi2 gap
xp2na2 phi2_stack eq_fast vss vss sg13_lv_nmos w=3u l=0.13u
xp2np1 phi2_n clkb vdd vdd sg13_lv_pmos w=3u l=0.13u   ; phi2 fall, on the T1 path
xp2np2 phi2_n eq_fast vdd vdd sg13_lv_pmos w=1u l=0.13u
xphi2n phi2 phi2_n vss vss sg13_lv_nmos w=3u l=0.13u   ; 65 fF
xphi2p phi2 phi2_n vdd vdd sg13_lv_pmos w=8u l=0.13u
xp2d1n phi2_delay phi2_n vss vss sg13_lv_nmos w=1.5u l=0.13u   ; fast fall
xp2d1p phi2_delay phi2_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp2d2n phi2d_n phi2_delay vss vss sg13_lv_nmos w=0.5u l=0.13u   ; fast rise, sets the phi2d lag
xp2d2p phi2d_n phi2_delay vdd vdd sg13_lv_pmos w=2u l=0.13u
xphi2dn phi2d phi2d_n vss vss sg13_lv_nmos w=2.5u l=0.13u   ; 45 fF
xphi2dp phi2d phi2d_n vdd vdd sg13_lv_pmos w=3u l=0.13u

* PHI1 REQUEST
* phi1_req_n drives one feedback side through its steering gate. The pull-ups are sized down
* with that load, so that phi1 and the feedback start and end within 50 ps of where they did
* when both sides' gates hung on this node.
xp1na1 phi1_req_n clkbuf phi1_req_stack1 vss sg13_lv_nmos w=2u l=0.13u   ; three high
xp1na2 phi1_req_stack1 run phi1_req_stack2 vss sg13_lv_nmos w=2u l=0.13u
xp1na3 phi1_req_stack2 phi2d_n vss vss sg13_lv_nmos w=2u l=0.13u
xp1np1 phi1_req_n clkbuf vdd vdd sg13_lv_pmos w=1.5u l=0.13u   ; ends phi1
xp1np2 phi1_req_n run vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xp1np3 phi1_req_n phi2d_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xp1rn phi1_req phi1_req_n vss vss sg13_lv_nmos w=1u l=0.13u   ; fanout about 3
xp1rp phi1_req phi1_req_n vdd vdd sg13_lv_pmos w=2u l=0.13u

* PHI1 START DELAY
* The feedback plates start to move only as the phi1 request goes out, so phi1 waits for
* them. The two skewed inverters delay only the start of phi1, not its end.
xp1sd1n phi1_start phi1_req_n vss vss sg13_lv_nmos w=1u l=0.13u   ; fast reset at the clk fall
xp1sd1p phi1_start phi1_req_n vdd vdd sg13_lv_pmos w=0.3u l=0.2u   ; slow rise, sets the delay
xp1sd2n phi1_start_n phi1_start vss vss sg13_lv_nmos w=1u l=0.13u   ; sharp edge for the eq lead
xp1sd2p phi1_start_n phi1_start vdd vdd sg13_lv_pmos w=2u l=0.13u

* EQ
* eq closes only once phi1b is back high, so it never overlaps either half of SW_IN.
* eq and phi1 both start from eq_n, and the weak eq pull-down sets how far eq leads phi1.
* A change in the eq or phi1 load moves that lead, so rerun the clocks bench after one.
xeqna1 eq_n phi1_start_n eq_stack vss sg13_lv_nmos w=3u l=0.13u   ; eq rise, on the gap path
xeqna2 eq_stack phi1b vss vss sg13_lv_nmos w=3u l=0.13u
xeqnp1 eq_n phi1_start_n vdd vdd sg13_lv_pmos w=4u l=0.13u   ; 25 fF, starts phi1
xeqnp2 eq_n phi1b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xeqn eq eq_n vss vss sg13_lv_nmos w=3u l=0.13u   ; sets the eq lead
xeqp eq eq_n vdd vdd sg13_lv_pmos w=3u l=0.13u   ; 40 fF, off the gap path
xeqfn eq_fast eq_n vss vss sg13_lv_nmos w=1u l=0.13u   ; unloaded copy of eq for phi2
xeqfp eq_fast eq_n vdd vdd sg13_lv_pmos w=2u l=0.13u

* PHI1 AND PHI1B
xp1ina1 phi1_n eq_n phi1_stack vss sg13_lv_nmos w=7u l=0.13u   ; 50 fF
xp1ina2 phi1_stack phi1_req vss vss sg13_lv_nmos w=7u l=0.13u
xp1inp1 phi1_n eq_n vdd vdd sg13_lv_pmos w=3u l=0.13u
xp1inp2 phi1_n phi1_req vdd vdd sg13_lv_pmos w=3u l=0.13u   ; ends phi1
xphi1n phi1 phi1_n vss vss sg13_lv_nmos w=4u l=0.13u   ; 100 fF, SW_IN is 2 x 20 um
xphi1p phi1 phi1_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xp1bin phi1_copy phi1_n vss vss sg13_lv_nmos w=2u l=0.13u   ; fanout about 4
xp1bip phi1_copy phi1_n vdd vdd sg13_lv_pmos w=3u l=0.13u
xphi1bn phi1b phi1_copy vss vss sg13_lv_nmos w=5u l=0.13u   ; 120 fF
xphi1bp phi1b phi1_copy vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4   ; fast rise, on the gap path

* FEEDBACK GATING
* The decision steers phi1_req_n to one side's driver through a transmission gate, so qp and qn
* switch only small gates and phi1_req_n drives one side. qp and qn are complements once the
* SR latch has settled, and both sit high for a moment only while phi1_req_n is high.
* fbp and fbn end at the clk fall, ahead of SW_IN, and the bottoms then float until phi2.
xfbpsn phi1_req_n qp fbp_n vss sg13_lv_nmos w=2u l=0.13u   ; steering gate
xfbpsp phi1_req_n qn fbp_n vdd sg13_lv_pmos w=2u l=0.13u
xfbphold fbp_n qp vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; holds the idle side off
xfbpp fbp fbp_n vdd vdd sg13_lv_pmos w=6u l=0.13u   ; 70 fF, 12 um and 9 um of gates
xfbpn fbp fbp_n vss vss sg13_lv_nmos w=3u l=0.13u   ; ends the feedback ahead of SW_IN
xfbnsn phi1_req_n qn fbn_n vss sg13_lv_nmos w=2u l=0.13u   ; steering gate
xfbnsp phi1_req_n qp fbn_n vdd sg13_lv_pmos w=2u l=0.13u
xfbnhold fbn_n qn vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; holds the idle side off
xfbnp fbn fbn_n vdd vdd sg13_lv_pmos w=6u l=0.13u   ; 70 fF, 12 um and 9 um of gates
xfbnn fbn fbn_n vss vss sg13_lv_nmos w=3u l=0.13u   ; ends the feedback ahead of SW_IN

* OUTPUT FLOP, RISING EDGE, CLEARED BY RST_N
xdmtn qp clkb dout_master vss sg13_lv_nmos w=0.5u l=0.13u   ; master input gate
xdmtp qp clkbuf dout_master vdd sg13_lv_pmos w=0.5u l=0.13u
xdmna1 dout_master_n dout_master dout_master_stack vss sg13_lv_nmos w=0.5u l=0.13u   ; clear NAND
xdmna2 dout_master_stack rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xdmnp1 dout_master_n dout_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdmnp2 dout_master_n rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdmfn dout_master_fb dout_master_n vss vss sg13_lv_nmos w=0.5u l=0.13u   ; keeper
xdmfp dout_master_fb dout_master_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdmkn dout_master_fb clkbuf dout_master vss sg13_lv_nmos w=0.5u l=0.13u
xdmkp dout_master_fb clkb dout_master vdd sg13_lv_pmos w=0.5u l=0.13u
xdstn dout_master_n clkbuf dout_slave_n vss sg13_lv_nmos w=0.5u l=0.13u   ; slave input gate
xdstp dout_master_n clkb dout_slave_n vdd sg13_lv_pmos w=0.5u l=0.13u
xdsn1 dout_q dout_slave_n vss vss sg13_lv_nmos w=0.5u l=0.13u   ; clear NOR
xdsn2 dout_q rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xdsp1 dout_q dout_slave_n dout_slave_stack vdd sg13_lv_pmos w=1u l=0.13u   ; stacked pull-up
xdsp2 dout_slave_stack rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xdsfn dout_q_n dout_q vss vss sg13_lv_nmos w=0.5u l=0.13u   ; keeper, also drives the output
xdsfp dout_q_n dout_q vdd vdd sg13_lv_pmos w=1u l=0.13u
xdskn dout_q_n clkb dout_slave_n vss sg13_lv_nmos w=0.5u l=0.13u
xdskp dout_q_n clkbuf dout_slave_n vdd sg13_lv_pmos w=0.5u l=0.13u
xdoutn dout dout_q_n vss vss sg13_lv_nmos w=1u l=0.13u   ; 20 fF to the decimator
xdoutp dout dout_q_n vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends clockgen
