* current_buffer
.subckt current_buffer PZOUT TOTIN POL IBCB VDD VSS

* bias from IBCB
XPB1 IBCB IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ 1.25 uA unit, gm/ID 11
XPB2 IBCB IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XPB3 IBCB IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XPB4 IBCB IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XPB5 NBD IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XNB NBD NBD VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ nMOS unit, gm/ID 10

* NB filter
* The tails and the follower sinks copy XNB, and its noise and that of XPB5
* reached TOTIN through the error amplifier's tail. The line is filtered to about 230 kHz.
XRNB NBD NB VSS rppd w=0.5u l=480u b=0 $ 250 kOhm
XCNB NB VSS cap_cmim w=36.5u l=36.5u $ 2 pF

* PZOUT reference
* The stack tracks VDD/2 minus about 0.05 V, which keeps both input devices in range at
* ss_cold. Its noise lands directly on PZOUT and through Cpz reaches TOTIN as signal, so it
* is filtered to about 250 kHz.
XPR VSTACK VSTACK VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 $ gm/ID 6, 1.5 uA
XNR VSTACK VSTACK VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 $ gm/ID 6
XRR VSTACK VREF VSS rppd w=0.5u l=480u b=0 $ 250 kOhm, no DC current
XCR VREF VSS cap_cmim w=36.5u l=36.5u $ 2 pF

* error amplifier
XA1 GN PZOUT TAIL VSS sg13_lv_nmos w=20u l=1u ng=4 $ gm/ID 22 at 10 uA, twice the gm for half the PZOUT noise power
XA2 GQ VREF TAIL VSS sg13_lv_nmos w=20u l=1u ng=4 $ matched to XA1
XT1 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ tail unit, gm/ID 10
XT2 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT3 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT4 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT5 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT6 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT7 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT8 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT9 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT10 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT11 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT12 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT13 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT14 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT15 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XT16 TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit

* GN floor
* On a large push GN would collapse onto TAIL and XA2 would keep pulling GQ, which caps
* the sink side at twice its standing current. XCL holds GN near 0.5 V instead.
XPC VCL IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XNC1 VCL VCL VCM VSS sg13_lv_nmos w=4u l=1u ng=1 $ gm/ID 24, small step above VCM
XNC2 VCM VCM VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ same as XNB
XCL VDD VCL GN VSS sg13_lv_nmos w=1u l=1u ng=1 $ off in normal operation

* gate loads, half the tail plus about 0.4 uA of replica current each
XLN1 GN IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLN2 GN IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLN4 GN IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLN5 GN IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLN6 GN IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLN7 GN IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLN8 GN IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLN9 GN IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLN3 GN IBCB VDD VDD sg13_lv_pmos w=1.2u l=2u ng=1 $ sets the standing current
XLQ1 GQ IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLQ2 GQ IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLQ4 GQ IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLQ5 GQ IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLQ6 GQ IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLQ7 GQ IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLQ8 GQ IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLQ9 GQ IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XLQ3 GQ IBCB VDD VDD sg13_lv_pmos w=1.2u l=2u ng=1 $ sets the standing current

* class-AB input, each device ten times its replica
XMN DN GN PZOUT VSS sg13_lv_nmos w=8u l=0.5u ng=20 $ 7.3 uA at gm/ID 21, short for a fast GN
XMNR GN GN PZOUT VSS sg13_lv_nmos w=0.8u l=0.5u ng=2 $ two of the same fingers
XMQ PZOUT GQ SQ VSS sg13_lv_nmos w=4u l=1.5u ng=10 $ sink side, 7.6 uA at gm/ID 13, long to lift GQ over TAIL
XMQR GQ GQ SQ VSS sg13_lv_nmos w=0.4u l=1.5u ng=1 $ one of the same fingers

* top mirror
* The follower holds DN about 0.2 V below VDD, so no diode VGS is stacked over XMN.
* XCT sets the dominant pole of that local loop.
XMTI DN GT VDD VDD sg13_lv_pmos w=6u l=1u ng=2 $ gm/ID 11, 0.55 V VSG leaves 0.2 V at 35 uA
XMTF VDD DN GT VSS sg13_lv_nmos w=8u l=1u ng=2 $ gm/ID 28, small level shift
XMTS GT NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit
XCT DN VDD cap_cmim w=10u l=10u $ 150 fF

* The replica currents also flow into PZOUT and SQ, so the top copies are about 11/10
* of their input and the bottom copies 10/11. The nMOS diodes take their own gds in their
* input conductance and the cascoded copies do not, which costs about 6% of small-signal
* gain, so the nMOS copies are drawn 5 to 9% wider. The trims give unity gain at tt.
XMTA CTA GT VDD VDD sg13_lv_pmos w=6.75u l=1u ng=2 $ copy for OUTA
XMTB CTB GT VDD VDD sg13_lv_pmos w=6.75u l=1u ng=2 $ copy for the fold
XMTAC OUTA VCT CTA VDD sg13_lv_pmos w=24u l=0.5u ng=4 $ cascode, gm/ID 22
XMTBC FN VCT CTB VDD sg13_lv_pmos w=24u l=0.5u ng=4 $ cascode
XMTG VDD DN VCT VSS sg13_lv_nmos w=0.6u l=1u ng=1 $ puts CTA at DN
XMTH VCT NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ unit

* nMOS cascode level
* VCN is a mirror VGS plus a cascode VGS at the same densities, so the copies' drains sit at SQ
* and follow the weak-inversion devices over temperature, where a level from NB did not.
XPCN VCN IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XCNC VCN VCN VCNM VSS sg13_lv_nmos w=2.8u l=0.5u ng=1 $ cascode density at 1.25 uA
XCNM VCNM VCNM VSS VSS sg13_lv_nmos w=1.3u l=1u ng=1 $ mirror density at 1.25 uA
XCCN VCN VSS cap_cmim w=26u l=26u $ 1 pF

* bottom mirror, cascoded copies
XMBI SQ SQ VSS VSS sg13_lv_nmos w=8u l=1u ng=2 $ gm/ID 18, SQ must stay below PZOUT at 35 uA
XMBA CBA SQ VSS VSS sg13_lv_nmos w=7.92u l=1u ng=2 $ copy for OUTA
XMBB CBB SQ VSS VSS sg13_lv_nmos w=7.92u l=1u ng=2 $ copy for the fold
XMBAC OUTA VCN CBA VSS sg13_lv_nmos w=16u l=0.5u ng=4 $ cascode
XMBBC FP VCN CBB VSS sg13_lv_nmos w=16u l=0.5u ng=4 $ cascode

* mirrored output
XFNI FN FN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 $ gm/ID 18, as XMBI
XFNO CFO FN VSS VSS sg13_lv_nmos w=8.4u l=1u ng=2 $ 5% over XFNI for the diode's gds
XFNOC OUTB VCN CFO VSS sg13_lv_nmos w=16u l=0.5u ng=4 $ cascode
XFPI FP FP VDD VDD sg13_lv_pmos w=12u l=1u ng=2 $ gm/ID 14
XFPO OUTB FP VDD VDD sg13_lv_pmos w=12u l=1u ng=2 $ matched to XFPI

* polarity select
XIP POLB POL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter
XIN POLB POL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter
XSAN OUTA POL TOTIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ about 2 kOhm at 0.55 V
XSAP OUTA POLB TOTIN VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ pMOS half, twice the nMOS width
XDAN OUTA POLB DUMMY VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ park switch onto DUMMY
XDAP OUTA POL DUMMY VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ pMOS half of the park switch
XSBN OUTB POLB TOTIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ as XSAN
XSBP OUTB POL TOTIN VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ pMOS half, twice the nMOS width
XDBN OUTB POL DUMMY VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ park switch onto DUMMY
XDBP OUTB POLB DUMMY VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ pMOS half of the park switch

* dummy node for the parked output, two diodes that idle near 0.6 V like TOTIN
XPD DUMMY IBCB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ unit
XND DUMMY DUMMY DMID VSS sg13_lv_nmos w=2u l=1u ng=1 $ sinks the parked signal
XND2 DMID DMID VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ second diode
.ends
