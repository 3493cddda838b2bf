* comparator
.subckt comparator TOTOUT VTH OUT RDY IBCMP VDD VSS

* bias from IBCMP
XPD IBCMP IBCMP VDD VDD sg13_lv_pmos w=4.5u l=2u ng=5 $ 5 uA diode, gm/ID 8.5
XPT TAIL IBCMP VDD VDD sg13_lv_pmos w=10.8u l=2u ng=12 $ 12 uA input tail
XPT2 T2 IBCMP VDD VDD sg13_lv_pmos w=5.4u l=2u ng=6 $ 6 uA second tail

* threshold filter
* The pair's gate charge kicks VTH through its 10 kOhm source on every
* TOTOUT step, so VTH is held here.
XCV VTH VSS cap_cmim w=37u l=37u $ 2 pF

* input pair, cascodes and loads
XM1 PA TOTOUT TAIL TAIL sg13_lv_pmos w=20u l=2u ng=4 $ 40 um2 for 0.4 mV pair sigma, gm/ID 14
XM2 PB VTH TAIL TAIL sg13_lv_pmos w=20u l=2u ng=4 $ as XM1
XK1 A VSS PA PA sg13_lv_pmos w=1u l=0.13u ng=1 $ hides the pair drain capacitance from A
XK2 B VSS PB PB sg13_lv_pmos w=1u l=0.13u ng=1 $ as XK1
XRA A VSS VSS rppd w=0.5u l=96u b=0 $ 50 kOhm, gain 4.8, pole near 80 MHz
XRB B VSS VSS rppd w=0.5u l=96u b=0 $ as XRA

* hysteresis: about 80 nA steered to the side that holds the decision
XPH HS IBCMP VDD VDD sg13_lv_pmos w=0.3u l=9.6u ng=1 $ 1/60 of XPD, gives 2 mV
XSA A X HS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch
XSB B XB HS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch

* second pair into degenerated diodes
XM3 D3 A T2 T2 sg13_lv_pmos w=4u l=0.5u ng=2 $ 2 um2, gm/ID 16 at balance
XM4 D4 B T2 T2 sg13_lv_pmos w=4u l=0.5u ng=2 $ as XM3
XN3 D3 D3 S3 VSS sg13_lv_nmos w=1.2u l=1u ng=1 $ gm/ID 11 at 3 uA, small for speed
XN4 D4 D4 S4 VSS sg13_lv_nmos w=1.2u l=1u ng=1 $ as XN3
XR3 S3 VSS VSS rppd w=0.5u l=48u b=0 $ 25 kOhm degeneration against mirror mismatch
XR4 S4 VSS VSS rppd w=0.5u l=48u b=0 $ as XR3

* push-pull output stage, 1:1 copies
XN5 C D3 S5 VSS sg13_lv_nmos w=1.2u l=1u ng=1 $ copy of XN3
XN6 D7 D4 S6 VSS sg13_lv_nmos w=1.2u l=1u ng=1 $ copy of XN4
XR5 S5 VSS VSS rppd w=0.5u l=48u b=0 $ as XR3
XR6 S6 VSS VSS rppd w=0.5u l=48u b=0 $ as XR3
XP7 D7 D7 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ gm/ID 8 at 5 uA
XP8 C D7 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ copy of XP7
* ngspice stopped on a NaN when C flipped inside a long time step, so C carries a
* gate load that bounds its swing within one step
XLC VSS C VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ about 10 fF

* decision and its complement
XI1N X C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
XI1P X C VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
XI2N XB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
XI2P XB X VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic

* gate with RDY
XNA1 Y X NAM VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ nand, stacked so doubled
XNA2 NAM RDY VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ nand
XNA3 Y X VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ nand
XNA4 Y RDY VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ nand

* output driver
XON OUT Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ 0.2 ns edges into an inv_1 and 20 fF
XOP OUT Y VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ as XON
* operating-point hint: the decision latch below the threshold
.nodeset v(X)=0 v(XB)=1.2
.ends
