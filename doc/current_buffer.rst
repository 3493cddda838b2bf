current_buffer
==============

The buffer takes the pole-zero current that arrives at PZOUT (20 times the strip current)
and hands it to TOTIN with the sign that makes TOTOUT rise, whatever the input polarity.

Design
------

PZOUT sees two nMOS devices in class AB. XMN has its source at PZOUT and supplies current
into it; XMQ has its drain at PZOUT and sinks current from it. Neither gate is fixed.
Each gate is the diode node of a replica one tenth the size (XMNR referenced to PZOUT,
XMQR referenced to SQ), and an nMOS pair (XA1, XA2) compares PZOUT with VREF and steers
current out of those diode nodes. A fall of PZOUT takes current off XA1, so XMN conducts
more; a rise moves current from XA2 to XA1, so XMQ conducts more. The standing current
per side (7.3 uA in XMN and 7.6 uA in XMQ at tt) is set by the gate loads minus half the
tail, not by the supply, so it stays put over the corners.

No diode VGS is stacked with a common-gate device. XMN's drain goes to a pMOS mirror
whose input is held about 0.2 V below VDD by the follower XMTF, and XMQ's source is SQ,
the diode node of a plain nMOS mirror (XMBI), 0.30 V at tt and 0.23 V at ff with 85 C.
XMQ and its replica are 1.5 um long at gm/ID 13, so that GQ stays far enough above the
tail for XA2 to remain saturated at ff, 1.26 V and 85 C, where VREF has risen with VDD/2.

The nMOS copies are cascoded from VCN, a stack of two diodes at the cascode's and the
mirror's current densities fed by one IBCB unit. The copies' drains then sit at the level
of their diode inputs at every corner, and VCN follows the weak-inversion devices over
temperature. The diode inputs have no cascode, because at ff with 85 C a diode VGS of
0.23 V leaves no room for two saturation voltages.

The replica currents also flow through PZOUT and SQ, so the top copies are about 11/10
of their inputs and the bottom copies 10/11. The diode inputs take their own gds in their
input conductance and the cascoded copies do not, which costs about 6% of small-signal
gain, so the nMOS copies are drawn 5 to 9% wider. The current gain is then unity at tt.

The direct output (OUTA) is the top copy minus the bottom copy. The mirrored output
(OUTB) goes through one more fold on each side. POL = 1 puts OUTA on TOTIN and POL = 0
puts OUTB there. The other output is parked on DUMMY, two stacked nMOS diodes that idle
near 0.6 V, close to TOTIN, so the parked output's cascode stays saturated.

XCL keeps GN from falling onto the tail node during a large push. Without it XA1 drops
out of saturation, XA2 keeps pulling GQ, and the sink side stops at twice its standing
current (about 13 uA).

Ports
-----

======  ===========================================================
Port    Use
======  ===========================================================
PZOUT   input, held at VREF (0.52 V at ss_cold to 0.59 V at ff, 1.26 V, 85 C)
TOTIN   output, draws the hit current out of the ToT integrator
POL     0 positive charge (current out of PZOUT), 1 negative charge
IBCB    5 uA sunk by bias
======  ===========================================================

Results
-------

Channel runs, schematic cells with the extracted CSA core, Newton operating points from the
nodesets, POL 0 coarse unless stated. The current gain is the AC current into TOTIN over the
current into PZOUT, from probes added to a copy of the cell (``build/exp/i21/probe_trim2_ac_p0``
and ``_p1``). The margins are the smallest VDS minus VDSAT over the six sign-off corners
(``build/exp/i21/fin_op_*``).

========================================  ==============================================
Figure                                    Value
========================================  ==============================================
PZOUT DC                                  0.551 V tt, 0.523 to 0.588 V over the corners
standing current XMN / XMQ                7.3 / 7.6 uA tt
current gain at 1 MHz, POL 0 / 1          1.001 / 1.001 tt
smallest saturation margin                XA2 47 mV and XMTI 27 mV (ff, 1.26 V, 85 C),
                                          XMQ 24 mV (ss_cold), XLN1 27 mV and XT1 35 mV
                                          (ss_hot), XMTA 28 mV (ff_cold)
========================================  ==============================================

Noise
-----

The buffer's noise reaches TOTIN in two ways. The mirrors add their drain noise straight to the
output current, and the error amplifier's input noise moves PZOUT, which Cpz and the 2 pF PZOUT
shunt turn into a current. For the second path we run the error amplifier at twice its first
current (XA1 and XA2 at 20 um, 16 tail units, 8 gate-load units a side), which halves the PZOUT
noise power of the pair and the gate loads, and we filter the NB line (250 kOhm and 2 pF after the
XNB diode), because the tail copied the noise of XNB and XPB5. The standing current is still the
gate loads minus half the tail, now 10.4 uA against 10 uA, so it is twice as sensitive to a
mismatch between those two as before.

Design failures met on the way
------------------------------

* Both gates driven as plain high-impedance amplifier outputs left the standing current
  undefined. The replica diodes fix it.
* With ten-to-one replicas of 0.25 uA the gate poles sat near 18 MHz, below the loop
  crossover set by Cpz, and the input impedance peaked near 7 MHz. The replicas now run
  0.5 uA.
* Mirror copies at a different drain voltage from their inputs gave 20 % errors and a
  1 uA offset; low-voltage cascodes on the nMOS mirrors and a cascode level set from DN
  on the pMOS copies fixed it.
* A 250 kOhm and 2 pF filter on the IBCB line, between the XPB diodes and the gate loads, made
  the channel's transient operating point stop with 'timestep too small' in both POL 0 noise runs
  at tt, while the same filter on NB alone settled. It is not used.
* At ff with 85 C the cascodes on NB were left with 18 to 41 mV and XA2, at 1.26 V, with 75 mV
  against a saturation voltage of 153 mV, so the buffer held PZOUT less firmly and its bias noise
  reached TOTIN. VCN, plain diode inputs and the long XMQ fixed it (Design failures at channel
  level, section "ENC at ff and 85 C").
