Comparator
==========

The comparator is a pMOS pair (TOTOUT against VTH) with pMOS cascodes into rppd loads, a
second pMOS pair into source-degenerated nMOS diodes, and a push-pull stage built from 1:1
copies of those diodes. The push-pull node C drives two inverters, a NAND with RDY and the
output inverter, so OUT is low whenever RDY is low.

The first stage has a gain of only about 5 so that it leaves saturation quickly after a large
input. Its loads are rppd because their mismatch hardly adds to the offset. The cascodes with
their gates at VSS keep the drain capacitance of the 40 um2 pair away from the load nodes.

Hysteresis is a current of about 80 nA, 1/60 of the IBCMP diode, steered into whichever first
stage load holds the present decision. It shifts the trip points by I/gm of the pair, which
gives 2 mV, and it needs no matching. VTH carries a 2 pF MIM capacitor, because the pair's gate
charge otherwise kicks VTH through its 10 kOhm source on every TOTOUT step.

Ports
-----

====== ========= ===========================================
Port   Direction Use
====== ========= ===========================================
TOTOUT in        ToT stage output, 0.35 to 0.95 V
VTH    in        threshold pin
OUT    out       high while TOTOUT is above VTH and RDY is high
RDY    in        from bias
IBCMP  in        5 uA drawn by the bias sink
====== ========= ===========================================

Device sizes and operating points (tt, TOTOUT 20 mV below VTH)
---------------------------------------------------------------

======== ================== ======== ====== =========================
Device   W/L (um)           I (uA)   gm/ID  Role
======== ================== ======== ====== =========================
XPD      4.5/2, 5 fingers   5.0      8.5    IBCMP diode
XPT      10.8/2, 12 fingers 11.9     8.5    first tail
XPT2     5.4/2, 6 fingers   6.0      8.5    second tail
XM1/2    20/2, 4 fingers    5.1-6.7  13-15  input pair
XK1/2    1/0.13             5.1-6.7  11-13  cascodes
XRA/B    rppd 0.5/96                        50 kOhm
XM3/4    4/0.5, 2 fingers   1.2-4.7  13-21  second pair
XN3-6    1.2/1              1.2-4.8  11-18  diodes and copies
XR3-6    rppd 0.5/48                        25 kOhm
XP7/8    1/0.5              1.6-4.8  5-8    pMOS copy
======== ================== ======== ====== =========================

Results
-------

Schematic simulations of the comparator's block testbenches of the first cut (not kept in the repository), IBCMP an ideal 5 uA, VTH 0.37 V
through 10 kOhm, OUT loaded by sg13g2_inv_1 and 20 fF. Delays are from a 0.1 ns input step from
20 mV on the far side of VTH to 5 mV past it, to OUT at half VDD.

=========================== ======= ======= ======= =======
Figure                      tt      ss_hot  ss_cold ff_cold
=========================== ======= ======= ======= =======
delay, OUT rising (ns)      10.2    10.7    9.6     10.6
delay, OUT falling (ns)     10.7    12.3    11.2    9.9
falling delay from 0.95 V   23.7    29.6    23.7    21.1
OUT edge 10-90% (ns)        0.20    0.24    0.20    0.18
hysteresis (mV)             2.0     2.1     1.8     2.1
OUT edges on 1 mV/100 ns    one     one     one     one
supply incl. IBCMP (uA)     28.3    28.0    27.5    28.7
=========================== ======= ======= ======= =======

With the 3.8 uA that the bias delivers at ss_cold the delays are 10.7 and 12.1 ns and the
hysteresis 1.6 mV. OUT stayed below 1 uV while RDY was low and TOTOUT above VTH.

Over 24 mismatch samples at tt the input offset is about 1.2 mV rms. The pair alone gives
0.42 mV (40 samples), and most of the rest comes from the degenerated nMOS diodes and copies of
the second stage.

Design notes
------------

- A first version with an nMOS second pair and a pMOS mirror output needed 17 ns. The output
  node was high impedance and the Miller capacitance of the second pair loaded the first stage.
  The diodes and push-pull copies remove that node from the first stage.
- The hysteresis switches were first driven with the wrong polarity, which gave no hysteresis
  and a 1.6 mV offset in the slow triangle test.
- Larger second-stage devices lower the offset to 0.9 mV but slow the comparator to 17 ns.
- Node C carries a gate load of about 10 fF (XLC), because ngspice stopped on a NaN when C
  flipped inside a long time step of the channel benches. The noise work measured it on the
  comparator alone at tt: the rising decision at 5 mV overdrive goes from 10.2 to 18.5 ns and the
  falling one by 1.9 ns, and the results table above is from before the load.
