* CSA core
.subckt csa_core IN D1 CSAOUT PZOUT MIRP MIRN CASN VDD VSS

* input device
XM1 D1 IN VSS VSS sg13_lv_nmos w=1200u l=0.6u ng=60 ; 500 uA, gm/ID 25, gm 12.5 mS, Cgg 2.1 pF

* feedback capacitor, 4 units of 75 fF
XCF1 CSAOUT IN cap_cmim w=7u l=7u ; unit
XCF2 CSAOUT IN cap_cmim w=7u l=7u ; unit
XCF3 CSAOUT IN cap_cmim w=7u l=7u ; unit
XCF4 CSAOUT IN cap_cmim w=7u l=7u ; unit

* pole-zero capacitor, 78 units and a trim of 0.77 unit against the mirror's 20
* The CSA still carries charge on IN when the tail window opens, 200 ns after the hit, and
* Cpz/Cf must sit 1 to 2% under the mirror ratio to take it up. That share is 2.1% at ff_cold
* and 0.8% at ss_hot, so the trim sets the ratio between the corners (extracted core).
XCPZ1 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ2 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ3 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ4 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ5 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ6 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ7 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ8 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ9 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ10 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ11 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ12 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ13 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ14 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ15 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ16 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ17 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ18 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ19 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ20 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ21 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ22 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ23 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ24 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ25 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ26 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ27 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ28 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ29 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ30 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ31 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ32 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ33 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ34 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ35 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ36 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ37 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ38 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ39 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ40 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ41 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ42 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ43 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ44 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ45 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ46 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ47 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ48 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ49 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ50 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ51 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ52 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ53 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ54 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ55 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ56 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ57 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ58 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ59 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ60 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ61 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ62 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ63 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ64 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ65 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ66 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ67 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ68 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ69 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ70 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ71 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ72 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ73 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ74 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ75 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ76 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ77 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZ78 CSAOUT PZOUT cap_cmim w=7u l=7u ; unit
XCPZT CSAOUT PZOUT cap_cmim w=7u l=5.4u ; trim, 57.7 fF

* PZOUT shunt
* Above about 20 MHz Cpz makes the CSAOUT load the current buffer's input resistance. The shunt
* keeps it capacitive, which moves the crossover with 1 pF at IN from 120 to 50 MHz.
XCPZS PZOUT VSS cap_cmim w=36u l=36u ; 2 pF, delays the PZOUT current by a few ns only

* Rf copy into IN, 1 unit each way
XRFSRC IN MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRFSNK IN MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit

* Rx copy into PZOUT, G = 20 units each way, same direction as the Rf copy
* XRXCAS holds the Rx sink drains at the IN level, so that the Rx and Rf sinks see the same VDS.
XRXCAS PZOUT CASN RXSINKD VSS sg13_lv_nmos w=4u l=1u ; 1.7 uA, density of XCASREF
XRXSRC1 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC2 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC3 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC4 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC5 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC6 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC7 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC8 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC9 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC10 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC11 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC12 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC13 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC14 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC15 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC16 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC17 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC18 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC19 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSRC20 PZOUT MIRP VDD VDD sg13_lv_pmos w=0.6u l=5u ; unit
XRXSNK1 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK2 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK3 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK4 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK5 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK6 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK7 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK8 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK9 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK10 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK11 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK12 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK13 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK14 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK15 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK16 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK17 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK18 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK19 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
XRXSNK20 RXSINKD MIRN VSS VSS sg13_lv_nmos w=0.3u l=10u ; unit
.ends
