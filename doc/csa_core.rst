csa_core
========

The core holds the input device M1, the feedback capacitor Cf, the feedback transconductor with its
two output copies, the pole-zero capacitor Cpz and the standby replica. Together with csa_amp it is a
single-stage CSA whose output CSAOUT rests near the internal reference VREF.

M1 is 1200 um wide at L = 0.6 um, which gives gm/ID 25 (12.4 mS) at 500 uA and 2.1 pF of gate
capacitance. Cf is four 75 fF MIM units (300 fF). Cpz is 78 of the same units and one trim unit of
7 by 5.4 um (0.77 unit), so Cpz/Cf is 19.7 against the mirror's G = 20. The section on pole-zero
cancellation below explains why the ratio sits under G.

The feedback transconductor is an nMOS pair (CSAOUT against VREF) with a 1.2 MOhm rppd resistor
(XDEGEN, 40 segments) between its two 0.25 uA tails. Its drain currents go into pMOS masters of three units each. The CSAOUT side
drives one pMOS unit into IN and 20 into PZOUT. The VREF side is turned around into an nMOS master that
drives one nMOS unit out of IN and 20 out of PZOUT. The Rf copy (into IN) and the Rx copy (into PZOUT)
therefore push and pull in the same direction with a ratio of exactly 1:20 by unit count, whatever the
pair does at large signals. The Rx sinks sit under a cascode (XRXCAS) whose gate comes from the standby
replica stack, so that their drains are held at the IN level and the 1:20 ratio does not depend on the
PZOUT voltage. At the input the transconductance is 0.38 uS at tt (Rf = 2.6 MOhm, Rf Cf = 0.8 us) and stays
between 0.34 and 0.43 uS over the corners, because the resistor moves by only 10% with the process.

A 2 pF MIM capacitor (XCPZS) shunts PZOUT to VSS. Above a few tens of MHz Cpz turns the CSAOUT load
into the input resistance of the current buffer, so with 1 pF at IN the loop gain stayed near unity
up to 120 MHz and crossed there with little phase left. The shunt makes the load capacitive again and
moves the crossover to about 50 MHz. It only delays the PZOUT current by a few ns, so the pole-zero
charge is unchanged.

VREF comes from two stacked pMOS diodes, each in its own well. The upper one is three times wider, so
VREF sits about 30 mV above VDD/2 (0.67 V at tt, 0.62 V at ss_cold). That centres CSAOUT between the
nMOS cascode limit and the pMOS load limit of csa_amp.

Ports
-----

========  ===========================================================================
Port      Function
========  ===========================================================================
IN        strip input, gate of M1, rests at M1's VGS (0.22 V tt, 0.29 V ss_cold)
D1        drain of M1, to csa_amp
CSAOUT    CSA output from csa_amp, top plate of Cf and Cpz, input of the transconductor
PZOUT     Rx copy and Cpz, into the current buffer (0.45 to 0.70 V)
IBFB      1 uA sunk by bias, feedback transconductor
IBSTB     1 uA sunk by bias, standby replica and the Rx cascode bias (always on)
ENIB      high: replica switch closed, IN held at M1's VGS
BOOST     high: feedback boosted (four times the tail, degeneration shorted); the bias block holds it high for the first half of the ready delay
VDD, VSS  supply
========  ===========================================================================

Pole-zero cancellation
----------------------

At PZOUT, Cpz passes the fast part of the pulse and the Rx copy the slow part. After the hit, the Cf
current is the Rf current turned around. With IN held perfectly still, the two parts would cancel in
the tail when Cpz/Cf equals the ratio that the Rx and Rf currents really have. The pz bench reads
the charge into TOTIN later than 200 ns after the hit, and the row allows 1% of the hit's charge in
either polarity.

To find where the tail came from, we ran copies of the pz deck on the schematic core with ammeters
on the Rf and Rx copies and on Cf and Cpz, with 78 Cpz units and a settled start. Over the window
these are the parts, as charge ratios.

* The Rx copy carries 19.78 to 19.90 times the Rf current. The pMOS sources give 19.88 to 19.91 at
  every corner. They are low by 0.5% because the Rf source sees VDD - IN and the Rx sources see
  VDD - PZOUT, 0.25 to 0.37 V less. The nMOS sinks give 19.63 to 19.89, lowest at ss_hot POL 0.
  There IN sits at 0.22 V, the sinks run with little margin above saturation, and RXSINKD sits 5 to
  10 mV under IN and follows the signal current through the VGS of XRXCAS.
* Cpz takes 19.43 to 19.51 times the Cf current. It falls short of 19.5 at the slow corners because
  PZOUT is still recovering in the current buffer when the window opens.
* The rest is charge on IN. In the tail csa_amp must drive the Cpz current, which needs IN to sit
  (C_L / gm1) dVcsa/dt away from its rest level. At the window start that is 22 to 52 uV, and with
  about 13 pF on IN it leaves 0.8% (ss_hot) to 2.1% (ff_cold) of the window's Rf charge to come
  later through Rf and not through Cpz. ff_cold carries the most, because CSAOUT decays fastest there
  (with 0.31 to 0.44 us late in the tail, against 0.63 to 0.85 us at ss) and is well past its peak
  at 400 ns.
* The CSA's DC gain (77 to 90 dB, lowest at ss_hot POL 1, where CSAOUT swings up towards the pMOS
  load) works against the IN charge by (1 + Cin/Cf) / A, 0.13 to 0.55%.
* The current buffer adds 0.02 to 0.17 points between PZOUT and TOTIN, most at ss_hot.

The extraction adds another 0.2 to 0.3 points, because the fringe of the units grows Cf by 1.5% and
Cpz by 1.3%. Altogether the Cpz/Cf ratio that gives no tail moves by about 1.7% between ff_cold and
ss_hot POL 1, while one unit is 1.3%. With 78 units the ratio suited ff_cold and tt and left the slow
corners at 1.4 to 1.8%. A trim unit of 7 by 5.4 um (0.77 unit) now puts Cpz/Cf at 19.7, in the middle
of that spread, and the two ends come out at -0.93 and +0.93%.

Most of the 3.6% at ss_cold POL 1 in the last full run did not come from the core. The bench's
transient operating point ran for 30 us, and at ss_cold the bias lines were still moving by 0.1 mV
then while the ready capacitor charged. CSAOUT drifted by 0.6 mV through the 6 us window, and that
drift alone was 2% of the hit's charge, with the sign of the signal for POL 1 and against it for POL
0. The bench now settles for 60 us, after which no drift is left (under 0.01 fC without a hit).

The table gives the tail in % of the hit's charge, positive when the tail has the sign of the pulse.
The row judges the magnitude. The first column is from ``signoff sim signoff/baltot.toml pz`` on
commit 1effe42 (extracted core, 30 us start, 78 units). The second is from copies of the signoff
decks with the 60 us start and 78 units, extracted. The last two are from commit 2bcf0cf, extracted
(``signoff run signoff/csa_core.toml -j 2``) and schematic (``signoff sim signoff/csa_core.toml pz
--schematic``).

=========  ===  =========  ===========  ============  ============
Corner     POL  1effe42    60 us start  2bcf0cf ext.  2bcf0cf sch.
=========  ===  =========  ===========  ============  ============
tt         0    +0.75      +0.56        -0.354        -0.576
tt         1    +0.47      +0.65        -0.229        -0.440
ss_hot     0    +1.85      +1.44        +0.564        +0.235
ss_hot     1    +1.39      +1.79        +0.926        +0.616
ss_cold    0    -0.76      +1.46        +0.562        +0.295
ss_cold    1    +3.64      +1.54        +0.677        +0.421
ff_cold    0    -0.005     -0.02        -0.925        -1.120
ff_cold    1    +0.069     +0.08        -0.792        -0.974
=========  ===  =========  ===========  ============  ============

The margin is under 0.1 point at ff_cold POL 0 and at ss_hot POL 1 on the extracted core, which
is what the rows judge. The schematic core lacks the fringe, reads 0.2 to 0.3 points lower and
misses at ff_cold POL 0 (-1.12%). The margin grows only if the spread shrinks, and the count cannot
do that. The larger parts of the spread lie outside the core. They are csa_amp's gm and DC gain at
the slow corners, the current buffer's recovery at PZOUT, and the corner spread of the feedback
transconductance (listed under Open issues).

Standby and boost
-----------------

XREPLICA is a diode-connected copy of M1 at the same L, fed with 1 uA from IBSTB. While ENIB is high it
is switched onto IN, so the leakage keeps a path and IN stays within about 8 mV of its working level. It is
4.8 um wide rather than 1/500 of M1 (2.4 um), because a single narrow finger runs about 40 mV above
M1's VGS.

While BOOST is high, three more tail units are switched in on each side and the degeneration is
shorted. The output copies then carry up to four times their standing current, and IN charges at
about 0.5 uA after power-up.

Devices
-------

Operating points are from the schematic at tt. Unit devices are repeated instances.

===========  ===============  =========  =====  ===================================================
Device       W / L (um)       Current    gm/ID  Reason
===========  ===============  =========  =====  ===================================================
XM1          1200 / 0.6, 60f  504 uA     25     gm 12.4 mS, Cgg 2.1 pF for flicker noise and 1 pF
XPAIRA/B     1 / 2            0.25 uA    22     low VGS keeps the tails at 0.37 V
XDEGEN       rppd 0.5 / 58x40 -          -      1.2 MOhm, sets Rf
XTAIL*       0.15 / 8         0.25 uA    7      tail units, 4 in the reference
pMOS units   0.6 / 5          83 nA      14     masters, Rf and Rx sources, 3 + 3 + 3 + 1 + 20
nMOS units   0.3 / 10         83 nA      13     sink master and Rf and Rx sinks, 3 + 1 + 20
XRXCAS       4 / 1            1.7 uA     -      holds the Rx sinks at the IN level
XREPLICA     4.8 / 0.6        1 uA       27     VGS of M1 within 8 mV at every corner
XREFTOP/BOT  0.45, 0.15 / 4   0.22 uA    9      VREF about 30 mV above VDD/2
XCF*         MIM 7 / 7        -          -      Cf, 4 units of 75 fF
XCPZ*        MIM 7 / 7        -          -      Cpz, 78 units of 75 fF
XCPZT        MIM 7 / 5.4      -          -      Cpz trim, 0.77 unit, centres the tail over the corners
XCPZS        MIM 36 / 36      -          -      2 pF PZOUT shunt, loop phase with 1 pF at IN
===========  ===============  =========  =====  ===================================================

Results
-------

All figures are from the schematic of the first cut (Cf of two 150 fF units, Cpz of 39). The pz
figures of the present core are in the section on pole-zero cancellation. The block testbench of the
first cut (not kept in the repository) has 10 pF at IN with a DC leakage source and an exponential
current pulse (10 ns, 0.2 ns rise), PZOUT through 1 kOhm to 0.55 V, ideal current sinks on the bias
ports and csa_amp on D1. The pulse runs use a 0.1 ns maximum step, because a 1 ns step loses about
3% of the injected charge in the rising edge. The channel figures come from the project benches pz
and csa_loop (csa_core, csa_amp, current_buffer and bias, or the whole channel).

===========================================  ===============================================  =========
Figure                                       Value                                            Corner
===========================================  ===============================================  =========
CSAOUT step, 38 fC, 20 nA leakage            -120.1 mV (Q/Cf = 126.7 mV)                      tt
PZOUT charge, 38 fC                          0.992 of G Q                                     tt
PZOUT tail after 200 ns, +-38 fC, 20 nA      +0.05 / -0.08%                                   tt
PZOUT tail after 200 ns, +-38 fC, 20 nA      +0.15 / +0.21%                                   ss_hot
PZOUT tail after 200 ns, +-38 fC, 20 nA      +0.26 / +0.27%                                   ss_cold
PZOUT tail after 200 ns, +-38 fC, 20 nA      -0.37 / -0.47%                                   ff_cold
Gm at IN                                     0.383 / 0.335 / 0.362 / 0.432 uS                 tt, ss_hot, ss_cold, ff_cold
feedback range at IN, CSAOUT 0.2 to 1.1 V    -139 / +141 nA                                   tt
feedback range at IN, CSAOUT 0.2 to 1.1 V    -111 / +126 nA                                   ss_hot
feedback range at IN, CSAOUT 0.2 to 1.1 V    -131 / +122 nA (ss_cold), -155 / +157 nA (ff)    cold
loop phase margin, 1 / 10 pF, block          96 / 99 deg                                      tt
loop phase margin, 10 pF / 1 pF, block       97 deg (ss_hot), 90 deg (ss_cold)                ss
loop phase margin, 1 pF, csa_loop bench      78 deg at 51 MHz                                 tt
loop phase margin, 1 pF, csa_loop bench      69 deg at 50 MHz                                 ss_cold
IN settled (2 mV) after power-up             7.4 us (10 pF)                                   tt
largest IN excursion after EN, 20 nA         32 mV                                            tt
===========================================  ===============================================  =========

With 100 nA either way at IN the loop still holds CSAOUT at every corner. Sinking 100 nA needs
CSAOUT at 0.90 to 0.97 V, where csa_amp has 52 dB of gain at ss_hot and 75 dB or more elsewhere.

Open issues
-----------

* The whole channel's operating point still fails gmin stepping at every corner, and source stepping
  fails in about half of the cases. Newton started from the nodesets of ``benches/nodesets``
  converges to the settled DC state, and the channel's small-signal benches take that (doc/failures.rst,
  "Operating point of the whole channel"). The block alone converges by direct iteration and by gmin
  stepping at all four corners. Source stepping alone fails for the block at ss_cold, because below VDD = 0.3 V IN is set
  only by the off currents of the feedback copies and the CSA has two solutions there.
* The pole-zero tail meets 1% at every corner with less than 0.1 point to spare at ff_cold POL 0 and
  ss_hot POL 1. The spread over the corners comes from the charge the CSA leaves on IN when the
  window opens, which follows csa_amp's effective gm (about 9 to 10 mS at ss against 11 to 13 at tt
  and ff_cold) and the speed of the feedback's decay, whose transconductance spreads by about 1.5
  times between ff_cold and ss. csa_amp's DC gain at the top of the swing (77.5 dB at ss_hot POL 1)
  and the current buffer's slow recovery at PZOUT (up to 0.45 point at ss_hot) add to it. The Rx
  sinks lose up to 2% of their ratio at ss_hot POL 0 with the 0.22 V at IN. By the gain figures, a
  VREF low enough to give both polarities the same gain would take about 0.2 point off both ends.
  It moves CSAOUT for every row of the channel, so it was not tried.
* The boosted transconductor has a systematic offset, so PZOUT carries up to 0.6 uA more than G times
  the leakage while BOOST is high. When BOOST falls, CSAOUT takes 0.4 to 3 us to settle.
* At enable the bleeder ramps up over a few microseconds, so IN first follows M1's falling VGS and
  CSAOUT swings. Cpz then drives a current spike into PZOUT.

Notes from the design
---------------------

* The first cut used a 0.15 / 40 um triode nMOS as the degeneration. Its resistance rose to 3.8 MOhm
  at ss_hot, which limited the sink range to 70 nA, and the channel's operating point did not
  converge with it in the csa_loop bench at tt or ss_cold. With the rppd resistor the sink range at
  ss_hot is 111 nA and both csa_loop cases at 1 pF converge, but the channel's operating point is not
  yet robust (see above).
