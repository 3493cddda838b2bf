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
per side (about 5.7 uA) is set by the gate loads minus half the tail, not by the supply,
so it stays put over the corners.

No diode VGS is stacked with a common-gate device. XMN's drain goes to a pMOS mirror
whose input is held about 0.2 V below VDD by the follower XMTF, and XMQ's source is the
diode node of a low-voltage cascode mirror that sits near 0.25 V. The replica currents
also flow through PZOUT and SQ, so the top copies are about 11/10 and the bottom copies
10/11 of their inputs, trimmed for unity gain at tt.

The direct output (OUTA) is the top copy minus the bottom copy. The mirrored output
(OUTB) goes through one more fold on each side. POL = 1 puts OUTA on TOTIN and POL = 0
puts OUTB there; the other output is parked on DUMMY, an nMOS diode that idles near 0.3 V.

XCL keeps GN from falling onto the tail node during a large push. Without it XA1 drops
out of saturation, XA2 keeps pulling GQ, and the sink side stops at twice its standing
current (about 13 uA).

Ports
-----

======  ===========================================================
Port    Use
======  ===========================================================
PZOUT   input, held at VREF (0.52 V ss_cold to 0.57 V ff_cold)
TOTIN   output, draws the hit current out of the ToT integrator
POL     0 positive charge (current out of PZOUT), 1 negative charge
IBCB    5 uA sunk by bias
======  ===========================================================

Results
-------

Schematic, ngspice, from the block testbenches of the first cut (not kept in the repository), PZOUT through 6 pF from an ideal
CSAOUT, TOTIN held at 0.56 V.

=========================================  ==================  ==========================================
Figure                                     tt                  other corners
=========================================  ==================  ==========================================
PZOUT DC                                   0.547 V             0.521 (ss_cold), 0.571 (ff_cold)
standing current XMN / XMQ                 5.7 / 6.3 uA        5.8 / 6.4 uA (ss_cold)
input resistance, low frequency            1.36 kOhm           1.32 k ss_cold, 1.75 k ss_hot, 1.16 k ff_cold
current gain at 1 MHz, POL 0 / 1           1.005 / 0.996       0.99 to 1.01
transfer -3 dB, POL 0 / 1                  32 / 22 MHz         17 to 39 MHz
static output offset                       < 0.12 uA           < 0.25 uA
DC capability                              -                   +40 / -40 uA at ss_cold, PZOUT +137 / -157 mV
supply current (IBCB included)             55 uA               55 to 56 uA
=========================================  ==================  ==========================================

Noise
-----

The buffer's noise reaches TOTIN in two ways. The mirrors add their drain noise straight to the
output current, and the error amplifier's input noise moves PZOUT, which Cpz and the 2 pF PZOUT
shunt turn into a current. For the second path we run the error amplifier at twice its first
current (XA1 and XA2 at 20 um, 16 tail units, 8 gate-load units a side), which halves the PZOUT
noise power of the pair and the gate loads, and we filter the NB line (250 kOhm and 2 pF after the
XNB diode), because the tail copied the noise of XNB and XPB5. The standing current is still the
gate loads minus half the tail, now 10.4 uA against 10 uA, so it is twice as sensitive to a
mismatch between those two as before. The results table above is from the first cut, before these
changes.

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
