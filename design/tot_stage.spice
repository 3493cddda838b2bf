* tot_stage
.subckt tot_stage TOTIN SENSE TOTOUT FB VBL RANGE IBOTA IBID VDD VSS

* range control
XRP RANGEB RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter
XRN RANGEB RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter

* OTA bias from IBOTA
XPO1 IBOTA IBOTA VDD VDD sg13_lv_pmos w=2.25u l=2u ng=1 $ 2.5 uA unit, gm/ID 8
XPO2 IBOTA IBOTA VDD VDD sg13_lv_pmos w=2.25u l=2u ng=1 $ 2.5 uA unit, gm/ID 8
XPO3 IBOTA IBOTA VDD VDD sg13_lv_pmos w=2.25u l=2u ng=1 $ 2.5 uA unit, gm/ID 8
XPO4 IBOTA IBOTA VDD VDD sg13_lv_pmos w=2.25u l=2u ng=1 $ 2.5 uA unit, gm/ID 8
XPOA NBO IBOTA VDD VDD sg13_lv_pmos w=1.12u l=2u ng=1 $ feeds the nMOS bias diode
XNBO NBO NBO VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ half unit, 1.25 uA, gm/ID 8

* input reference
* An nMOS diode fed from a current source, so VREF is VSS-referred. The diode stack from VDD
* that stood here moved TOTIN with the supply, and C_in turned that into 3.5 V/V at TOTOUT.
XRFP VREF IBOTA VDD VDD sg13_lv_pmos w=1.44u l=2u ng=1 $ 1.6 uA, charges XCRF within 1 us at power-up
XRFN VREF VREF VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 $ gm/ID 5 at 1.6 uA, VREF 0.58 V at tt
XCRF VREF VSS cap_cmim w=36.5u l=36.5u $ 2 pF

* first stage
XT1 TAIL NBO VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ tail unit, 2.5 uA, gm/ID 8
XT2 TAIL NBO VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ tail unit, 2.5 uA, gm/ID 8
XT3 TAIL NBO VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ tail unit, 2.5 uA, gm/ID 8
XT4 TAIL NBO VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ tail unit, 2.5 uA, gm/ID 8
XM1 N0 SENSE TAIL VSS sg13_lv_nmos w=10u l=1u ng=2 $ gm/ID 22 at 5 uA, sets the crossover with XCC
XM2 N1 VREF TAIL VSS sg13_lv_nmos w=10u l=1u ng=2 $ matched to XM1
XL1 N0 N0 VDD VDD sg13_lv_pmos w=5u l=1u ng=1 $ gm/ID 11, mirror load
XL2 N1 N0 VDD VDD sg13_lv_pmos w=5u l=1u ng=1 $ matched to XL1

* class-AB output stage
* XCB drives the sink gate from N1 above 4 MHz, which nearly doubles the output gm at
* the crossover; the replica sets the standing current.
XMO TOTOUT N1 VDD VDD sg13_lv_pmos w=24u l=0.2u ng=8 $ 28 uA at gm/ID 18
XMON TOTOUT NB2 VSS VSS sg13_lv_nmos w=10.8u l=0.3u ng=36 $ 36 replica fingers, 28 uA at gm/ID 17
XMOR NB2 NB2 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 $ replica finger, 0.8 uA, 70 kOhm seen by XCB
XPOR NB2 IBOTA VDD VDD sg13_lv_pmos w=0.63u l=2u ng=1 $ 0.8 uA
XCB N1 NB2 cap_cmim w=18.3u l=18.3u $ 0.5 pF

* Miller compensation
XCC TOTOUT NZ cap_cmim w=7u l=7u $ 75 fF
XRZ NZ NZF VSS rppd w=0.5u l=154u b=0 $ 80 kOhm, puts the zero near the output pole in coarse
XRZF NZF N1 VSS rppd w=0.5u l=77u b=0 $ 40 kOhm more in fine, where the crossover sits lower
XZP NZF RANGE N1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ shorts XRZF in coarse; N1 sits at 0.66 to 0.90 V, so a pMOS alone passes it; a wider switch loads N1

* I_d, units of I_d/4 at gm/ID 8
XPD1 IBID IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ I_d/4 unit, 16 um2 for matching
XPD2 IBID IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ I_d/4 unit, 16 um2 for matching
XPD3 IBID IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ I_d/4 unit, 16 um2 for matching
XPD4 IBID IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ I_d/4 unit, 16 um2 for matching
XPS1 NBD IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ I_d/4 for the sink mirror
XND1 NBD NBD VSS VSS sg13_lv_nmos w=0.7u l=12u ng=1 $ I_d/4 sink unit, gm/ID 8

* pair gates behind a lag in fine
* In fine the FB-side gates follow TOTOUT about 8 ns late, so that a small slow hit charges
* Cf before the pair starts to discharge it. Without the lag the pair tracked the input current
* of a 10% hit at tauc = 25 ns and cut its width. Coarse bypasses it.
XRL FB FBL VSS rppd w=0.5u l=19.3u b=0 $ 10 kOhm into the gates of XKF0 to XKF3
XCL FBL VSS cap_cmim w=11.5u l=11.5u $ 200 fF beside about 0.6 pF of gates
XLN FB RANGEB FBL VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ bypass in coarse
XLP FB RANGE FBL VDD sg13_lv_pmos w=8u l=0.13u ng=1 $ pMOS half of the bypass

* Each pair body sits at VDD. Tied to TK, the FB gate capacitance drew its charge out of
* the tail and slowed the discharge. In fine the idle pairs keep their tails and run into
* VSS, because a floating TK was kicked by FB and dumped charge into TOTIN.

* slice 0 (always on)
XTA0 TK0 IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ tail, 2 units of I_d/4
XTB0 TK0 IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ second tail unit
XKF0 VSS FBL TK0 VDD sg13_lv_pmos w=10u l=4u ng=2 $ 40 um2 for 0.7 mV sigma, gm/ID 19
XKB0 D0 VBL TK0 VDD sg13_lv_pmos w=10u l=4u ng=2 $ matched to XKF0
XDN0 D0 VDD TOTIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ pass gate, pair output onto TOTIN
XDP0 D0 VSS TOTIN VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ pMOS half, twice the nMOS width for an even on-resistance
XKS0 TOTIN NBD VSS VSS sg13_lv_nmos w=0.68u l=12u ng=1 $ sink of I_d/4
XCF0 FB A0 cap_cmim w=9.3u l=9.3u $ 130 fF, shorter fine tau_K so small slow hits saturate the pair
XCI0 B0 VSS cap_cmim w=22.36u l=22.36u $ 750 fF
XAN0 A0 VDD TOTIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ about 1 kOhm in series with Cf
XAP0 A0 VSS TOTIN VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ pMOS half of the Cf switch
XBN0 B0 VDD TOTIN VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ about 0.5 kOhm in series with C_in
XBP0 B0 VSS TOTIN VDD sg13_lv_pmos w=8u l=0.13u ng=1 $ pMOS half of the C_in switch

* slice 1
XSGN1 NBD RANGEB SG1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass gate on the sink gate line
XSGP1 NBD RANGE SG1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ pMOS half of the sink gate pass gate
XSGD1 SG1 RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sink off in fine
XTA1 TK1 IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ tail, 2 units of I_d/4
XTB1 TK1 IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ second tail unit
XKF1 VSS FBL TK1 VDD sg13_lv_pmos w=10u l=4u ng=2 $ 40 um2 for 0.7 mV sigma, gm/ID 19
XKB1 D1 VBL TK1 VDD sg13_lv_pmos w=10u l=4u ng=2 $ matched to XKF1
XDN1 D1 RANGEB TOTIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ pass gate, pair output onto TOTIN
XDP1 D1 RANGE TOTIN VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ pMOS half, twice the nMOS width for an even on-resistance
XDG1 D1 RANGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ idle pair keeps running into VSS
XKS1 TOTIN SG1 VSS VSS sg13_lv_nmos w=0.68u l=12u ng=1 $ sink of I_d/4
XCF1 FB A1 cap_cmim w=10.8u l=10.8u $ 175 fF, 130 fF here raised the coarse INL at 25 ns to 3.9%
XCI1 B1 VSS cap_cmim w=22.36u l=22.36u $ 750 fF
XAN1 A1 RANGEB TOTIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ about 1 kOhm in series with Cf
XAP1 A1 RANGE TOTIN VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ pMOS half of the Cf switch
XBN1 B1 RANGEB TOTIN VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ about 0.5 kOhm in series with C_in
XBP1 B1 RANGE TOTIN VDD sg13_lv_pmos w=8u l=0.13u ng=1 $ pMOS half of the C_in switch
XFN1 A1 RANGE FB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ shorts the idle Cf in fine
XFP1 A1 RANGEB FB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ pMOS half of the idle Cf short, minimum size
XGD1 B1 RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ empties the idle C_in in fine

* slice 2
XSGN2 NBD RANGEB SG2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass gate on the sink gate line
XSGP2 NBD RANGE SG2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ pMOS half of the sink gate pass gate
XSGD2 SG2 RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sink off in fine
XTA2 TK2 IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ tail, 2 units of I_d/4
XTB2 TK2 IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ second tail unit
XKF2 VSS FBL TK2 VDD sg13_lv_pmos w=10u l=4u ng=2 $ 40 um2 for 0.7 mV sigma, gm/ID 19
XKB2 D2 VBL TK2 VDD sg13_lv_pmos w=10u l=4u ng=2 $ matched to XKF2
XDN2 D2 RANGEB TOTIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ pass gate, pair output onto TOTIN
XDP2 D2 RANGE TOTIN VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ pMOS half, twice the nMOS width for an even on-resistance
XDG2 D2 RANGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ idle pair keeps running into VSS
XKS2 TOTIN SG2 VSS VSS sg13_lv_nmos w=0.68u l=12u ng=1 $ sink of I_d/4
XCF2 FB A2 cap_cmim w=10.8u l=10.8u $ 175 fF, 130 fF here raised the coarse INL at 25 ns to 3.9%
XCI2 B2 VSS cap_cmim w=22.36u l=22.36u $ 750 fF
XAN2 A2 RANGEB TOTIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ about 1 kOhm in series with Cf
XAP2 A2 RANGE TOTIN VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ pMOS half of the Cf switch
XBN2 B2 RANGEB TOTIN VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ about 0.5 kOhm in series with C_in
XBP2 B2 RANGE TOTIN VDD sg13_lv_pmos w=8u l=0.13u ng=1 $ pMOS half of the C_in switch
XFN2 A2 RANGE FB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ shorts the idle Cf in fine
XFP2 A2 RANGEB FB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ pMOS half of the idle Cf short, minimum size
XGD2 B2 RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ empties the idle C_in in fine

* slice 3
XSGN3 NBD RANGEB SG3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass gate on the sink gate line
XSGP3 NBD RANGE SG3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ pMOS half of the sink gate pass gate
XSGD3 SG3 RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sink off in fine
XTA3 TK3 IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ tail, 2 units of I_d/4
XTB3 TK3 IBID VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ second tail unit
XKF3 VSS FBL TK3 VDD sg13_lv_pmos w=10u l=4u ng=2 $ 40 um2 for 0.7 mV sigma, gm/ID 19
XKB3 D3 VBL TK3 VDD sg13_lv_pmos w=10u l=4u ng=2 $ matched to XKF3
XDN3 D3 RANGEB TOTIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ pass gate, pair output onto TOTIN
XDP3 D3 RANGE TOTIN VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ pMOS half, twice the nMOS width for an even on-resistance
XDG3 D3 RANGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ idle pair keeps running into VSS
XKS3 TOTIN SG3 VSS VSS sg13_lv_nmos w=0.68u l=12u ng=1 $ sink of I_d/4
XCF3 FB A3 cap_cmim w=10.8u l=10.8u $ 175 fF, 130 fF here raised the coarse INL at 25 ns to 3.9%
XCI3 B3 VSS cap_cmim w=22.36u l=22.36u $ 750 fF
XAN3 A3 RANGEB TOTIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ about 1 kOhm in series with Cf
XAP3 A3 RANGE TOTIN VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ pMOS half of the Cf switch
XBN3 B3 RANGEB TOTIN VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ about 0.5 kOhm in series with C_in
XBP3 B3 RANGE TOTIN VDD sg13_lv_pmos w=8u l=0.13u ng=1 $ pMOS half of the C_in switch
XFN3 A3 RANGE FB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ shorts the idle Cf in fine
XFP3 A3 RANGEB FB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ pMOS half of the idle Cf short, minimum size
XGD3 B3 RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ empties the idle C_in in fine

.ends
