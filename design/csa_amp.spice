* CSA input stage
.subckt csa_amp D1 CSAOUT IBAMP VDD VSS

* reference
XRREF VDD SREF VSS rppd w=1u l=38.6u b=0 ; 10 kOhm, 0.1 V at 10 uA, the bleeder's drop
XPREF IBAMP IBAMP SREF VDD sg13_lv_pmos w=7u l=4u ; 10 uA, gm/ID 5 as the bleeder, L 4 um for low flicker

* bleeder gate filter
* The bleeder and the bias branches copy the reference, so its noise is filtered at about 90 kHz
* by an rppd resistor and the bleeder's own 11 pF of gate capacitance. A MOS capacitor here would
* add its own induced gate noise, so none is used.
XRFILT IBAMP BLEEDG VSS rppd w=0.5u l=295u b=0 ; 150 kOhm, tau 1.7 us

* bleeder
* The 0.1 V across XRBLEED cuts the bleeder's drain noise power by a third against a plain source
* at the same current. XRREF carries the same drop at 1/47 of the current, so the copy ratio
* stays 47.
XRBLEED VDD SBLEED VSS rppd w=47.5u l=38.6u b=0 ; 211 Ohm, 47 effective widths of XRREF
XBLEED D1 BLEEDG SBLEED VDD sg13_lv_pmos w=329u l=4u ng=47 ; 470 uA, gm/ID 5 for low noise, 47 fingers of the reference

* bias branches, degenerated as the reference
XRCN1 VDD SCN1 VSS rppd w=4u l=38.6u b=0 ; 2.5 kOhm, 0.1 V at 40 uA
XPCN1 VBN1 BLEEDG SCN1 VDD sg13_lv_pmos w=28u l=4u ng=4 ; 40 uA into the cascode regulator
XRCN2 VDD SCN2 VSS rppd w=0.5u l=78.5u b=0 ; 40 kOhm, 0.1 V at 2.5 uA
XPCN2 VBN2 BLEEDG SCN2 VDD sg13_lv_pmos w=1.75u l=4u ; 2.5 uA into the upper cascode bias
XRCN0 VDD SCN0 VSS rppd w=0.5u l=39.1u b=0 ; 20 kOhm, 0.1 V at 5 uA
XPCN0 BN0 BLEEDG SCN0 VDD sg13_lv_pmos w=3.5u l=4u ng=2 ; 5 uA into the nMOS bias diode

* lower cascode regulator
* XREG holds D1 at its own VGS and drives the gate of XMC1, so that XMC1 takes M1's signal
* current although M1's gm/gds is only about 20. Its density is close to M1's, so D1 sits
* within 10 mV of M1's VGS at every corner. That keeps M1's VDS at its saturation voltage at ff
* and 85 C, and it is the level at which the replica holds IN during the boost. Its voltage noise reaches the output
* through M1's gds and the D1 capacitance, so it runs at 40 uA.
XREG VBN1 D1 VSS VSS sg13_lv_nmos w=128u l=1u ng=16 ; 40 uA, gm/ID 25, VGS 0.21 V sets D1

* upper cascode bias
XDREP DREP DREP VSS VSS sg13_lv_nmos w=8u l=1u ng=1 ; 2.5 uA, density of XREG, sits at the D1 level
XNB2 VBN2 VBN2 DREP VSS sg13_lv_nmos w=0.3u l=0.4u ; 2.5 uA, gm/ID 11, puts X1 about 0.13 V above D1

* pMOS load bias
XND0 BN0 BN0 VSS VSS sg13_lv_nmos w=1u l=2u ng=2 ; 5 uA, gm/ID 7
XNS1 VBP1 BN0 VSS VSS sg13_lv_nmos w=1u l=2u ng=2 ; 5 uA sink for XPD1
XNS2 VBP2 BN0 VSS VSS sg13_lv_nmos w=0.5u l=2u ; 2.5 uA sink for XPB2
XPD1 VBP1 VBP1 VDD VDD sg13_lv_pmos w=24u l=2u ng=2 ; 5 uA, gm/ID 15 as XP1
XRLOAD VBP1 VSS VBP1F VDD sg13_lv_pmos w=0.15u l=2.5u ; triode, 0.5 MOhm with 2 pF of XP1 gate filters the bias noise
XPB2 VBP2 VBP2 VDD VDD sg13_lv_pmos w=0.4u l=0.5u ; 2.5 uA, gm/ID 7, leaves 0.17 V across XP1

* double nMOS cascode
XMC1 X1 VBN1 D1 VSS sg13_lv_nmos w=24u l=0.3u ng=4 ; 33 uA, gm/ID 21, vdsat 0.12 V
XMC2 CSAOUT VBN2 X1 VSS sg13_lv_nmos w=24u l=0.3u ng=4 ; 33 uA, gm/ID 21, vdsat 0.12 V

* cascode load
XP1 Q VBP1F VDD VDD sg13_lv_pmos w=144u l=2u ng=12 ; 33 uA, gm/ID 15, vdsat 0.14 V
XP2 CSAOUT VBP2 Q VDD sg13_lv_pmos w=56u l=0.5u ng=4 ; 33 uA, gm/ID 17, vdsat 0.13 V
.ends
