* bias
.subckt bias EN POL RANGE ENI ENIB RDY RDYB BOOST MIRP MIRN INR IBAMP IBFB IBSTB IBCB IBOTA IBID IBBLH IBCMP VDD VSS

* beta multiplier core, 1 uA a branch
XMP1 NG PG VDD VDD sg13_lv_pmos w=2u l=4u ng=1 $ mirror unit, gm/ID 8.8 at 1 uA, long for matching
XMP2 PG PG VDD VDD sg13_lv_pmos w=2u l=4u ng=1 $ as XMP1
XMN1 NG NG VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ weak inversion, gm/ID 22
XMN2 PG NG NR VSS sg13_lv_nmos w=32u l=2u ng=8 $ K = 8 units of XMN1, gm/ID 30
XRC NR VSS VSS rppd w=0.5u l=161u b=0 $ 84 kOhm sets 1 uA = n UT ln8 / R

* start-up
* XSK pulls PG low until XSN sees current in the core; XSP then costs about 0.1 uA.
XSP ST VSS VDD VDD sg13_lv_pmos w=0.15u l=50u ng=1 $ weak pull-up
XSN ST NG VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ twice XMN1 strength, holds ST low once running
XSK PG ST VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ kick, off at VGS = 0

* nMOS reference for the constant-gm sinks
XMP3 NREF PG VDD VDD sg13_lv_pmos w=4u l=4u ng=2 $ 2 units of XMP1, 2 uA
XMNREF NREF NREF VSS VSS sg13_lv_nmos w=0.8u l=4u ng=2 $ 2 sink units, gm/ID 7.9

* gate line of the switched sinks
XTN NREF ENI NSW VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass gate, no DC current
XTP NREF ENIB NSW VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pass gate
XTD NSW ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds the sinks off in standby

* sink gate filter
* The sinks copy the 2 uA reference five times over, and the core's noise on NREF came out as a
* fifth of the noise power at TOTOUT. The RC below ends it at 530 kHz. A 1 us filter here delays
* every block at once and left the channel unsettled at the end of ngspice's 10 us transient
* operating point.
XRSINK NSW NSINK VSS rppd w=0.5u l=118u b=0 $ 60 kOhm, tau 0.3 us
XCSINK NSINK VSS cap_cmim w=57.7u l=57.7u $ 5 pF
XTDS NSINK ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ empties the filter in standby

* constant-gm sinks, one 0.4u/4u finger per uA
XOSTB IBSTB NREF VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1 $ 1 uA, gm/ID 7.8, stays on in standby
XOAMP IBAMP NSINK VSS VSS sg13_lv_nmos w=4u l=4u ng=10 $ 10 uA
XOFB IBFB NSINK VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1 $ 1 uA
XOCB IBCB NSINK VSS VSS sg13_lv_nmos w=2u l=4u ng=5 $ 5 uA
XOOTA IBOTA NSINK VSS VSS sg13_lv_nmos w=4u l=4u ng=10 $ 10 uA
XOBLH IBBLH NSINK VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1 $ 1 uA
XOCMP IBCMP NSINK VSS VSS sg13_lv_nmos w=2u l=4u ng=5 $ 5 uA

* I_d reference, PTAT part
XSWID PS ENIB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ standby switch, 1 mV drop
XMPID NID PG PS VDD sg13_lv_pmos w=3u l=4u ng=1 $ 1.4 uA PTAT, I_d rises 8% from 0 to 85 C against the longer hot widths

* I_d reference, CTAT part
* The VSG of XCA across XRCT gives about 1.5 uA falling with temperature. The PTAT part is
* larger than a flat I_d would need, because the full-scale ToT width grows when hot. Both
* parts scale with the same rppd.
XRCT VDD CA VSS rppd w=0.5u l=500u b=0 $ 260 kOhm, sets I_d = 2.94 uA at tt
XCA CB CA VDD VDD sg13_lv_pmos w=5u l=2u ng=1 $ weak inversion at 0.5 uA, gm/ID 20
XCS CB NSW VSS VSS sg13_lv_nmos w=0.2u l=4u ng=1 $ half a sink unit, off in standby
XCB NID CB CA CA sg13_lv_pmos w=10u l=1u ng=1 $ follower, gm/ID 21, low VSG for headroom
XCC VDD CB VDD VDD sg13_lv_pmos w=5u l=5u ng=1 $ 0.2 pF compensation of the VGS/R loop

* I_d sink
XMNID NID NID VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ 2.9 uA, gm/ID 7.3
XTNI NID ENI NIDS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass gate
XTPI NID ENIB NIDS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pass gate
XTDI NIDS ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ off in standby
XOID IBID NIDS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ copy of XMNID

* enable buffer
XENN ENIB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic, minimum length
XENP ENIB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ logic
XEIN ENI ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XEIP ENI ENIB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ logic

* ready delay: about 80 nA into 1 pF
XRDP RC PG VDD VDD sg13_lv_pmos w=0.5u l=15u ng=1 $ W/L 1/15 of XMP1, sets 10 us at tt
XRDC RC VSS cap_cmim w=26u l=26u $ 1 pF
XRDE RC ENIB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ reset while EN is low
XRDPO RC XPOL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ reset on a POL edge, empties 1 pF in a few ns
XRDRA RC XRNG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ reset on a RANGE edge
* While the delay runs, it restarts for as long as the CSA is out of range, so the channel
* is released only once the CSA has settled. After ready, an overload leaves RDY alone.
XRDOH RC DH RDX VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ restart while CSAOUT is far above its reference
XRDOL RC DLB RDX VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ restart while CSAOUT is far below it
XRDOG RDX RDYB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ only before ready

* ready threshold on the timing capacitor
* A plain inverter, because the ramp only rises until a reset. The Schmitt trigger that stood
* here switched regeneratively on the slow ramp, and ngspice stopped there with a step of 1e-20 s.
XSTP SO RC VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long to limit crowbar current on the slow ramp
XSTN SO RC VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ as XSTP

* ready outputs
XRYN RDY SO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XRYP RDY SO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ logic
XRBN RDYB RDY VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XRBP RDYB RDY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ logic

* CSA range detector
* It compares the two sides of the CSA feedback pair, as the master currents on MIRP (side A)
* and MIRN (side B). A ratio of 4 between the sides marks the pair as steered out of its range,
* about 0.25 V away from its reference, which is twice the full-scale swing. As a ratio it holds
* in boost and at every corner.
XDHP1 DH1 MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ng=1 $ four units in series, a quarter of side A
XDHP2 DH2 MIRP DH1 VDD sg13_lv_pmos w=0.6u l=5u ng=1 $ series unit
XDHP3 DH3 MIRP DH2 VDD sg13_lv_pmos w=0.6u l=5u ng=1 $ series unit
XDHP4 DH MIRP DH3 VDD sg13_lv_pmos w=0.6u l=5u ng=1 $ series unit
XDHN DH MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 $ one unit of side B, DH high once B falls below A/4
XDLP DL MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ng=1 $ one unit of side A, DL low once A falls below B/4
XDLN1 DL MIRN DL1 VSS sg13_lv_nmos w=0.3u l=10u ng=1 $ four units in series, a quarter of side B
XDLN2 DL1 MIRN DL2 VSS sg13_lv_nmos w=0.3u l=10u ng=1 $ series unit
XDLN3 DL2 MIRN DL3 VSS sg13_lv_nmos w=0.3u l=10u ng=1 $ series unit
XDLN4 DL3 MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 $ series unit
XDLIN DLB DL VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 $ inverter, long against crowbar current on the slow input
XDLIP DLB DL VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ inverter
* DH, DL and BK move on nA to uA and flip slowly. Each carries a gate load, because
* ngspice stopped on a NaN when such a node flipped inside a long time step.
XLDH VSS DH VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ about 10 fF
XLDL VSS DL VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ about 10 fF
* INR also falls while BOOST is high, so the holder is held and preset through the boost. The
* boosted CSA leaves more offset on PZOUT than the holder can take, and its fast integrator
* would otherwise run VI into VSS there.
XIRP1 IRM DH VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 $ nor, in range when neither side is out
XIRP2 IRM2 DLB IRM VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 $ nor
XIRP3 INR BOOST IRM2 VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 $ nor, not boosted
XIRN1 INR DH VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ nor
XIRN2 INR DLB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ nor
XIRN3 INR BOOST VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ nor

* CSA boost for the first half of the ready delay
* The CSA's boosted feedback leaves an offset current on PZOUT, so the boost has to end while
* the holder still runs fast. A low-threshold inverter on the timing capacitor ends it near
* 0.35 V, about halfway up the ramp.
XBK1N BK RC VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ strong side, threshold near 0.35 V
XBK1P BK RC VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 $ weak side, limits crowbar current on the slow ramp
XLBK VSS BK VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ gate load, as on DH
XBK2N BKB BK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
XBK2P BKB BK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
XBK3N BOOST BKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XBK3P BOOST BKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ logic

* POL edge detector: POL against a copy delayed by 50 kOhm and 1 pF
XPAN PB POL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
XPAP PB POL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
XPR PB PX VSS rppd w=0.5u l=96u b=0 $ 50 kOhm delay
XPC PX VSS cap_cmim w=26u l=26u $ 1 pF delay
XPBN PD PX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
XPBP PD PX VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
XPDN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
XPDP PDB PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
XPX1 PU1 POL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ xor
XPX2 XPOL PDB PU1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ xor
XPX3 PU2 PB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ xor
XPX4 XPOL PD PU2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ xor
XPX5 XPOL POL PN1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ xor
XPX6 PN1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ xor
XPX7 XPOL PB PN2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ xor
XPX8 PN2 PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ xor

* RANGE edge detector
XRAN RB RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
XRAP RB RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
XRR RB RX VSS rppd w=0.5u l=96u b=0 $ 50 kOhm delay
XRCX RX VSS cap_cmim w=26u l=26u $ 1 pF delay
XRBN2 RD RX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
XRBP2 RD RX VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
XRDN RDB RD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
XRDP2 RDB RD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
XRX1 RU1 RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ xor
XRX2 XRNG RDB RU1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ xor
XRX3 RU2 RB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ xor
XRX4 XRNG RD RU2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ xor
XRX5 XRNG RANGE RN1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ xor
XRX6 RN1 RD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ xor
XRX7 XRNG RB RN2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ xor
XRX8 RN2 RDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ xor
* Operating-point hints: the running state of the core and a finished ready delay, because
* Newton's method stalls between the core's two states and the trigger's two states.
.nodeset v(NG)=0.24 v(PG)=0.65 v(RC)=0.9 v(SO)=0 v(RDY)=1.2 v(RDYB)=0 v(BOOST)=0
.ends
