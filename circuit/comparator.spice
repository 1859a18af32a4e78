.subckt comparator inp inn clk trim4 trim3 trim2 trim1 trim0 qp qn vdd vss

* INPUT PAIR AND TAIL
xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2  ; triode switch, pair sets the current
xinputp drainp inp tail vss sg13_lv_nmos w=4u l=0.6u ng=2  ; 2.4 um2 for offset, long for a wide trim range
xinputn drainn inn tail vss sg13_lv_nmos w=4u l=0.6u ng=2  ; matched pair

* LATCH
xlatchnp outn outp drainp vss sg13_lv_nmos w=1u l=0.13u  ; regeneration
xlatchnn outp outn drainn vss sg13_lv_nmos w=1u l=0.13u  ; regeneration
xlatchpp outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u  ; regeneration
xlatchpn outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u  ; regeneration

* PRECHARGE
xprechargep outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; reset well inside the low phase
xprechargen outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; reset well inside the low phase
xprechargedp drainp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; reset well inside the low phase
xprechargedn drainn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; reset well inside the low phase

* OUTPUT BUFFERS
* Two inverters a side keep the SR latch state away from outp and outn. When the NAND gates
* loaded the latch nodes directly, their gate capacitance followed the stored state, and the
* comparator kept its last decision against a 10 mV input.
xreadpp readp outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; light load on the latch
xreadpn readp outp vss vss sg13_lv_nmos w=0.3u l=0.13u  ; light load on the latch
xreadnp readn outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; light load on the latch
xreadnn readn outn vss vss sg13_lv_nmos w=0.3u l=0.13u  ; light load on the latch
xresetp resetb readp vdd vdd sg13_lv_pmos w=1u l=0.13u  ; drives one NAND
xresetn resetb readp vss vss sg13_lv_nmos w=0.5u l=0.13u  ; drives one NAND
xsetp setb readn vdd vdd sg13_lv_pmos w=1u l=0.13u  ; drives one NAND
xsetn setb readn vss vss sg13_lv_nmos w=0.5u l=0.13u  ; drives one NAND

* SR LATCH
xlatchqpa qp setb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; clock generator gates and wire
xlatchqpb qp qn vdd vdd sg13_lv_pmos w=1u l=0.13u  ; clock generator gates and wire
xlatchqpc qp setb stackp vss sg13_lv_nmos w=1u l=0.13u  ; series pair
xlatchqpd stackp qn vss vss sg13_lv_nmos w=1u l=0.13u  ; series pair
xlatchqna qn resetb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; clock generator gates and wire
xlatchqnb qn qp vdd vdd sg13_lv_pmos w=1u l=0.13u  ; clock generator gates and wire
xlatchqnc qn resetb stackn vss sg13_lv_nmos w=1u l=0.13u  ; series pair
xlatchqnd stackn qp vss vss sg13_lv_nmos w=1u l=0.13u  ; series pair

* TRIM DECODE
xsignp trim4b trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static
xsignn trim4b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static
xbit3p trim3b trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static
xbit3n trim3b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static
xbit2p trim2b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static
xbit2n trim2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static
xbit1p trim1b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static
xbit1n trim1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static
xbit0p trim0b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static
xbit0n trim0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static

* TRIM ON DRAINP
* A unit is an NMOS gate on the drain node whose source and drain (the plate) are driven.
* A low plate inverts the channel and adds the gate capacitance, and a high plate leaves only
* the overlap. An inverter drives each plate, so the impedance seen from the drain node does
* not depend on the sign bit. With a NAND in its place the code 0 offset was 1.2 mV.
xnorp3a norp3 trim3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorp3b enablep3 trim4 norp3 vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorp3c enablep3 trim3b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xnorp3d enablep3 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xplatep3p platep3 enablep3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; holds the plate
xplatep3n platep3 enablep3 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; holds the plate
xunitp3 platep3 drainp platep3 vss sg13_lv_nmos w=6u l=0.13u ng=8  ; eight units
xnorp2a norp2 trim2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorp2b enablep2 trim4 norp2 vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorp2c enablep2 trim2b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xnorp2d enablep2 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xplatep2p platep2 enablep2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; holds the plate
xplatep2n platep2 enablep2 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; holds the plate
xunitp2 platep2 drainp platep2 vss sg13_lv_nmos w=3u l=0.13u ng=4  ; four units
xnorp1a norp1 trim1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorp1b enablep1 trim4 norp1 vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorp1c enablep1 trim1b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xnorp1d enablep1 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xplatep1p platep1 enablep1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; holds the plate
xplatep1n platep1 enablep1 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; holds the plate
xunitp1 platep1 drainp platep1 vss sg13_lv_nmos w=1.5u l=0.13u ng=2  ; two units
xnorp0a norp0 trim0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorp0b enablep0 trim4 norp0 vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorp0c enablep0 trim0b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xnorp0d enablep0 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xplatep0p platep0 enablep0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; holds the plate
xplatep0n platep0 enablep0 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; holds the plate
xunitp0 platep0 drainp platep0 vss sg13_lv_nmos w=0.75u l=0.13u  ; unit, 1.5 mV at slow and 27 C, extracted

* TRIM ON DRAINN
xnorn3a norn3 trim3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorn3b enablen3 trim4b norn3 vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorn3c enablen3 trim3b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xnorn3d enablen3 trim4b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xplaten3p platen3 enablen3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; holds the plate
xplaten3n platen3 enablen3 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; holds the plate
xunitn3 platen3 drainn platen3 vss sg13_lv_nmos w=6u l=0.13u ng=8  ; eight units
xnorn2a norn2 trim2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorn2b enablen2 trim4b norn2 vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorn2c enablen2 trim2b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xnorn2d enablen2 trim4b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xplaten2p platen2 enablen2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; holds the plate
xplaten2n platen2 enablen2 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; holds the plate
xunitn2 platen2 drainn platen2 vss sg13_lv_nmos w=3u l=0.13u ng=4  ; four units
xnorn1a norn1 trim1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorn1b enablen1 trim4b norn1 vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorn1c enablen1 trim1b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xnorn1d enablen1 trim4b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xplaten1p platen1 enablen1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; holds the plate
xplaten1n platen1 enablen1 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; holds the plate
xunitn1 platen1 drainn platen1 vss sg13_lv_nmos w=1.5u l=0.13u ng=2  ; two units
xnorn0a norn0 trim0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorn0b enablen0 trim4b norn0 vdd sg13_lv_pmos w=0.3u l=0.13u  ; static enable
xnorn0c enablen0 trim0b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xnorn0d enablen0 trim4b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static enable
xplaten0p platen0 enablen0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; holds the plate
xplaten0n platen0 enablen0 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; holds the plate
xunitn0 platen0 drainn platen0 vss sg13_lv_nmos w=0.75u l=0.13u  ; unit, 1.5 mV at slow and 27 C, extracted

.ends comparator
