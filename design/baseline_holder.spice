* baseline holder
.subckt baseline_holder TOTOUT VBL TOTIN IBBLH RDYB INR VDD VSS

* VBL decoupling
* The gate charge of the pairs on VBL kicks it through its 10 kOhm source, and without a
* capacitor there ngspice stalled on VBL when the ready trigger switched.
XCVBL VBL VSS cap_cmim w=37u l=37u $ 2 pF

* bias from IBBLH, degenerated so the output source is quiet
XRD VDD SD VSS rppd w=0.5u l=385u b=0 $ 200 kOhm, 0.2 V at 1 uA
XPD IBBLH IBBLH SD VDD sg13_lv_pmos w=0.9u l=2u ng=2 $ 1 uA diode, gm/ID 8.7
XPC IBBLH VDD cap_cmim w=41u l=41u $ 2.5 pF on the line, MIM because a MOS gate this size leaks nA

* slow integrator, always on
XPT TAIL IBBLH SD VDD sg13_lv_pmos w=0.3u l=90u ng=1 $ 8 nA, sets the 10 kHz crossover in the fine range

* The nA mirror sits in deep weak inversion, and at ff and 85 C its diode drops only about
* 2.5 UT, so its current still depends on VDS. The cascodes keep both bottom drains at the
* same voltage, which needs their own VGS near 4 UT at that corner.
XM1 VIP TOTOUT TAIL VDD sg13_lv_pmos w=10u l=4u ng=2 $ 40 um2 for 0.5 mV pair sigma, gm/ID 33
XM2 DM VBL TAIL VDD sg13_lv_pmos w=10u l=4u ng=2 $ as XM1
XN1 X1 DM2 VSS VSS sg13_lv_nmos w=1u l=25u ng=1 $ VGS 75 mV at ff and 85 C to 185 mV at ss_cold, 25 um2 for matching
XN2 DM2 DM2 VSS VSS sg13_lv_nmos w=1u l=25u ng=1 $ as XN1
XN1B VIP DM X1 VSS sg13_lv_nmos w=0.5u l=40u ng=1 $ W/L 1/80 for a VGS of 120 mV at ff and 85 C
XN2B DM DM DM2 VSS sg13_lv_nmos w=0.5u l=40u ng=1 $ as XN1B

* start of the slow integrator
* Its nA nodes take tens of us to come up after power-up or EN, so its tail is
* raised for the first 3 us of the ready delay while the fast integrator holds VI.
* These currents come from the boost branch, because any mode-dependent load on SD
* would move the output source.
XPK KS IBBLH SB VDD sg13_lv_pmos w=0.3u l=30u ng=1 $ 24 nA extra tail
XSK1 KM RDYI KS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ on during the ready delay
XSK2 TAIL TIMD KM VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ on until the timer runs out
XPTM TIMS IBBLH SB VDD sg13_lv_pmos w=0.3u l=9u ng=1 $ 80 nA timer current
XSTM TIM RDYI TIMS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ off outside the ready delay
XCTM TIM VSS cap_cmim w=18u l=18u $ 0.5 pF, about 3 us to the inverter threshold
XRTM TIM RDYI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ timer reset outside the ready delay
XT1N TIMB TIM VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ logic, long against crowbar current on the ramp
XT1P TIMB TIM VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ logic
XT2N TIMD TIMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
XT2P TIMD TIMB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic

* fast integrator, on during the ready delay
* It has its own pair and mirror so that the slow integrator never changes its
* operating point. XSF cuts it from VI when RDYB falls.
XRB VDD SB VSS rppd w=1u l=385u b=0 $ 100 kOhm, twice the XRD current
XPB BST IBBLH SB VDD sg13_lv_pmos w=1.8u l=2u ng=4 $ 2 uA tail, gm/ID 7.6
* The boost current is steered, never switched off, because switching XPB
* kicks IBBLH and with it the output source.
XSW TAILF RDYI BST VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ to the fast pair during the ready delay
XSD VSS RDYB BST VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ to VSS otherwise
XIN RDYI RDYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
XIP RDYI RDYB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
XM1F VF TOTOUT TAILF VDD sg13_lv_pmos w=10u l=4u ng=2 $ 40 um2, gm/ID 16 at 1 uA
XM2F DMF VBL TAILF VDD sg13_lv_pmos w=10u l=4u ng=2 $ as XM1F
XN1F X1F DM2F VSS VSS sg13_lv_nmos w=40u l=4u ng=8 $ weak inversion at 1 uA for headroom, 160 um2 for matching
XN2F DM2F DM2F VSS VSS sg13_lv_nmos w=40u l=4u ng=8 $ as XN1F
XN1FB VF DMF X1F VSS sg13_lv_nmos w=20u l=2u ng=4 $ cascode for gain, VGS about 0.2 V
XN2FB DMF DMF DM2F VSS sg13_lv_nmos w=20u l=2u ng=4 $ as XN1FB

* Every switch on VI has a minimum gate, because the slow pair corrects only about 0.13 nA
* per mV, and a 0.15/5 switch driven from INR tunnels 0.66 nA into VI at ff_cold. An open XSF
* with VF at VSS would draw about 2 nA out of VI at ff and 85 C, so in normal mode XFP parks VF
* at VR, a few tens of mV from VI, and the open XSF sees almost no drain-source voltage.
XSF VF RDYB VFH VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ output switch, 6 pA of gate current at ff and 85 C
XSFH VFH INR VI VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ opens while the CSA is out of range
XFP VF RDYI VR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ parks VF in normal mode

* hold while the CSA is out of range
* An overload or the power-up leaves CSAOUT at a rail and TOTOUT clipped, which would wind
* the integrator up, so both integrators are cut from VI until the CSA is back in range.
XSH VIP INR VI VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ hold switch of the slow integrator, minimum gate

* integrating capacitor
XCI VI VSS cap_cmim w=73u l=73u $ 8 pF, a full-scale pulse moves the output by under 15 nA

* preset of VI while held
* VI starts at VSS, and the boosted CSA pushes the fast integrator to a rail, so after the boost
* VI had to climb 0.3 V through XSF in the last 2 us of the ready delay at ss_cold. While held, VI
* is tied to a replica of the output sink that balances the source, so the fast integrator only
* has the leakage and the boost step left to correct.
XPR VR IBBLH SR VDD sg13_lv_pmos w=0.9u l=2u ng=2 $ 1 uA, copy of XPD
XRR VDD SR VSS rppd w=0.5u l=385u b=0 $ 200 kOhm, as XRD
XNR VR VR SNR VSS sg13_lv_nmos w=10u l=4u ng=2 $ quarter of XNO
XRNR SNR VSS VSS rppd w=0.5u l=230u b=0 $ 120 kOhm, so VR sits where XNO sinks the 3.5 uA of XPO
XHN HOLD INR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
XHP HOLD INR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
XPS VR HOLD VI VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ preset switch, as XSH

* output: fixed source and a sink set by VI
XRP VDD SP VSS rppd w=1.75u l=385u b=0 $ 57 kOhm, 0.2 V at 3.5 uA
XPO TOTIN IBBLH SP VDD sg13_lv_pmos w=3.15u l=2u ng=7 $ 3.5 uA source, 3.5 copies of XPD
XNO TOTIN VI SN VSS sg13_lv_nmos w=40u l=4u ng=8 $ sink 0 to 7 uA, long for flicker noise
XRN SN VSS VSS rppd w=0.5u l=67u b=0 $ 35 kOhm, G about 18 uS and low output noise
* Operating-point hints: the integrator near its working level and the start timer run out.
* Without them Newton's method stalls on the nA nodes and ngspice falls back to a transient
* operating point that leaves the integrator short of its equilibrium.
.nodeset v(VI)=0.3 v(TIM)=0 v(TIMB)=1.2 v(TIMD)=0
.ends
