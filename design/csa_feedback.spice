* CSA feedback transconductor
.subckt csa_feedback IN CSAOUT MIRP MIRN CASN IBFB IBSTB ENIB BOOST VDD VSS

* standby replica of M1
* The replica is 5.3 um wide rather than 1/500 of M1 (2.4 um) because a single narrow finger
* sits about 40 mV above M1's VGS. At 5.3 um it sits 3 mV (tt) to 8 mV (ss_cold) above it.
* The boost holds IN at this level, and 5 mV more kept CSAOUT out of range through the boost
* at ss_cold, which delayed the ready by 2 us.
XSTBREF IBSTB IBSTB VDD VDD sg13_lv_pmos w=2u l=4u ; 1 uA, gm/ID 9
XSTBCOPY CASN IBSTB VDD VDD sg13_lv_pmos w=2u l=4u ; 1 uA into the replica stack
XREPLICA REPLICA REPLICA VSS VSS sg13_lv_nmos w=5.3u l=0.6u ; 1 uA, L of M1, VGS of M1
XCASREF CASN CASN REPLICA VSS sg13_lv_nmos w=3u l=1u ; 1 uA, gate bias for XRXCAS
XSTBSW REPLICA ENIB IN VSS sg13_lv_nmos w=0.5u l=0.5u ; switch, L 0.5 um for low leakage
* The replica also holds IN during the boost, because at power-up IN starts at VSS and the
* feedback alone would take tens of us to bring it up through 10 pF.
XPRESW REPLICA BOOST IN VSS sg13_lv_nmos w=0.5u l=0.5u ; as XSTBSW
* In standby the amplifier is off and CSAOUT would float to either rail, so it is parked at
* VSS. The replica sits a few mV above M1's VGS, so after enable CSAOUT leaves the low rail
* upwards, which pushes PZOUT up through Cpz rather than below VSS.
XSTBCS CSAOUT ENIB VSS VSS sg13_lv_nmos w=0.3u l=1u ; park switch, weak against the amplifier

* reference near half the supply
* The upper diode is three times wider so that CSAOUT rests about 30 mV above VDD/2, which
* centres it between the nMOS cascode and pMOS load limits.
XREFTOP VREF VREF VDD VDD sg13_lv_pmos w=0.45u l=4u ; 0.2 uA, gm/ID 9
XREFBOT VSS VSS VREF VREF sg13_lv_pmos w=0.15u l=4u ; own well at VREF
XREFCAP VSS VREF VSS VSS sg13_lv_nmos w=4u l=4u ; 0.13 pF decoupling

* tail bias
XFBREF IBFB IBFB VDD VDD sg13_lv_pmos w=2u l=4u ; 1 uA, gm/ID 9
XFBCOPY TAILG IBFB VDD VDD sg13_lv_pmos w=2u l=4u ; 1 uA into the tail diode
XTAILREF1 TAILG TAILG VSS VSS sg13_lv_nmos w=0.15u l=8u ; tail unit, 0.25 uA, gm/ID 7
XTAILREF2 TAILG TAILG VSS VSS sg13_lv_nmos w=0.15u l=8u ; tail unit, 0.25 uA, gm/ID 7
XTAILREF3 TAILG TAILG VSS VSS sg13_lv_nmos w=0.15u l=8u ; tail unit, 0.25 uA, gm/ID 7
XTAILREF4 TAILG TAILG VSS VSS sg13_lv_nmos w=0.15u l=8u ; tail unit, 0.25 uA, gm/ID 7

* degenerated pair
XPAIRA MIRP CSAOUT SOURCEA VSS sg13_lv_nmos w=1u l=2u ; 0.25 uA, gm/ID 22, low VGS keeps the sources at 0.37 V
XPAIRB DRAINB VREF SOURCEB VSS sg13_lv_nmos w=1u l=2u ; 0.25 uA, gm/ID 22
XTAILA SOURCEA TAILG VSS VSS sg13_lv_nmos w=0.15u l=8u ; tail unit
XTAILB SOURCEB TAILG VSS VSS sg13_lv_nmos w=0.15u l=8u ; tail unit
* XDEGEN is a poly resistor. The former 0.15 / 40 um triode nMOS rose to 3.8 MOhm at ss_hot and
* made the channel's operating point harder to find.
XDEGEN SOURCEA SOURCEB VSS rppd w=0.5u l=58u b=39 ; 1.2 MOhm in 40 segments, Gm 0.38 uS at IN

* boost while BOOST is high (first half of the ready delay)
XBOOSTSWA SOURCEA BOOST BOOSTA VSS sg13_lv_nmos w=0.5u l=0.13u ; switch
XBOOSTSWB SOURCEB BOOST BOOSTB VSS sg13_lv_nmos w=0.5u l=0.13u ; switch
XBOOSTTAILA1 BOOSTA TAILG VSS VSS sg13_lv_nmos w=0.15u l=8u ; tail unit, four times the tail in boost
XBOOSTTAILA2 BOOSTA TAILG VSS VSS sg13_lv_nmos w=0.15u l=8u ; tail unit, four times the tail in boost
XBOOSTTAILA3 BOOSTA TAILG VSS VSS sg13_lv_nmos w=0.15u l=8u ; tail unit, four times the tail in boost
XBOOSTTAILB1 BOOSTB TAILG VSS VSS sg13_lv_nmos w=0.15u l=8u ; tail unit, four times the tail in boost
XBOOSTTAILB2 BOOSTB TAILG VSS VSS sg13_lv_nmos w=0.15u l=8u ; tail unit, four times the tail in boost
XBOOSTTAILB3 BOOSTB TAILG VSS VSS sg13_lv_nmos w=0.15u l=8u ; tail unit, four times the tail in boost
XBOOSTDEGEN SOURCEA BOOST SOURCEB VSS sg13_lv_nmos w=1u l=0.5u ; shorts XDEGEN in boost

* output masters, 3 units each
XMASTERA1 MIRP MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit, 83 nA, gm/ID 14
XMASTERA2 MIRP MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit, 83 nA, gm/ID 14
XMASTERA3 MIRP MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit, 83 nA, gm/ID 14
XMASTERB1 DRAINB DRAINB VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XMASTERB2 DRAINB DRAINB VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XMASTERB3 DRAINB DRAINB VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XTURNB1 MIRN DRAINB VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XTURNB2 MIRN DRAINB VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XTURNB3 MIRN DRAINB VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XSINKREF1 MIRN MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit, 83 nA, gm/ID 13, vdsat 0.16 V below IN
XSINKREF2 MIRN MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit, 83 nA, gm/ID 13, vdsat 0.16 V below IN
XSINKREF3 MIRN MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit, 83 nA, gm/ID 13, vdsat 0.16 V below IN
.ends
