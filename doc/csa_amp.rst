csa_amp
=======

The cell holds everything on the drain side of the input device M1 (which sits in csa_core). M1 runs at
500 uA, and a pMOS bleeder feeds 470 uA of that straight into its drain (D1), so only about 33 uA flows
through the double nMOS cascode and the pMOS cascode load to the output CSAOUT. The bleeder runs at
gm/ID 5 with L = 4 um, because its drain noise adds directly to M1's. Its gate is fed from the IBAMP
reference through a 150 kOhm poly resistor, which together with the bleeder's own 11 pF of gate
capacitance filters the reference noise above about 90 kHz.

The lower cascode XMC1 is regulated. M1's gm/gds is only about 20 at its working VDS, so a plain
cascode at 33 uA takes little more than half of M1's signal current and the loop crossover halves.
XREG, a 40 uA nMOS, senses D1 and drives the gate of XMC1, which sets D1 to its own VGS. XREG runs at
about the current density of M1, so D1 sits within 10 mV of M1's own VGS at every corner (0.213 V at
tt, 0.143 V at ff with 85 C, 0.265 V at ss_cold). That keeps M1's VDS at its saturation voltage at
ff with 85 C. A higher D1 lowers the VGS that M1 needs, and the standby replica in csa_feedback,
which holds IN through the boost, is sized to sit a few mV above that VGS. With D1 at 290 mV at
ss_cold the CSA stayed out of range through the boost and the channel never became ready (Design
failures at channel level, section "ENC at ff and 85 C"). The upper cascode gate comes from a replica of
XREG (XDREP, which sits at the D1 level) stacked under a diode XNB2, so that X1 tracks D1 plus about
0.13 V over the corners.

Ports
-----

========  ===========================================================
Port      Function
========  ===========================================================
D1        drain of M1 (csa_core), held at the VGS of XREG
CSAOUT    amplifier output, joined to csa_core.CSAOUT in the top level
IBAMP     10 uA sunk by bias, diode-connected pMOS XPREF
VDD, VSS  supply
========  ===========================================================

Devices
-------

Currents and gm/ID are from the schematic at tt (1.2 V, 27 C), with the block testbench described
in csa_core, except for XREG and XDREP, which come from the channel's operating point
(``build/exp/i21/fin_op_tt``).

=======  ========================  ========  =====  ============================================
Device   W / L (um)                Current   gm/ID  Reason
=======  ========================  ========  =====  ============================================
XBLEED   329 / 4, 47 fingers       471 uA    5.1    low gm for low noise, 47 fingers of XPREF
XPREF    7 / 4                     10 uA     5.1    reference, density of the bleeder
XRFILT   rppd 0.5 / 295            0         -      filter resistor, 150 kOhm
XREG     128 / 1, 16 fingers       37 uA     25     sets D1 at M1's density, gm 0.93 mS
XMC1     24 / 0.3, 4 fingers       33 uA     21     lower cascode, vdsat 0.13 V
XMC2     24 / 0.3, 4 fingers       33 uA     21     upper cascode, vdsat 0.12 V
XP1      144 / 2, 12 fingers       33 uA     15     load source, vdsat 0.14 V
XP2      56 / 0.5, 4 fingers       33 uA     17     load cascode, vdsat 0.13 V
XRLOAD   0.15 / 2.5                0         -      triode filter on the XP1 gate, about 0.5 MOhm
XDREP    8 / 1                     2.5 uA    24     D1 replica for the upper cascode bias
XNB2     0.3 / 0.4                 2.7 uA    11     level shift of X1 above D1
=======  ========================  ========  =====  ============================================

Operating points
----------------

The levels below are from the channel (schematic cells with the extracted CSA core), Newton
operating points from the nodesets, POL 0, coarse, 20 nA leakage (``build/exp/i21/fin_op_*``).

=========  ========  =========  ==============
Node       tt        ss_cold    ff, 1.14 V, 85 C
=========  ========  =========  ==============
IN         0.217 V   0.273 V    0.143 V
D1         0.213 V   0.265 V    0.143 V
X1         0.340 V   0.385 V    0.283 V
Q          1.032 V   0.992 V    0.946 V
CSAOUT     0.613 V   0.562 V    0.574 V
IBAMP      0.378 V   0.337 V    0.282 V
=========  ========  =========  ==============

Results
-------

The open-loop gain from IN to CSAOUT (10 Hz, loop held closed at DC through a large inductor, CSAOUT
moved by a DC current into IN) is at least 94 dB for CSAOUT from 0.43 to 0.84 V at tt, and at least
86 dB from 0.41 to 0.86 V at ss_cold. At ss_cold the upper cascode leaves saturation below
CSAOUT = 0.46 V, but the regulated lower cascode keeps the gain above 90 dB down to 0.41 V. These
figures come from the first cut's block testbench, with D1 at 0.143 V, and were not run again after
D1 moved to M1's VGS. The channel's swing at every corner is judged by the ``linearity`` and
``fullscale`` rows instead.

The cell draws 540 uA at tt, of which 504 uA is M1's current and 36 uA the reference and bias
branches (10 uA of it the regulator).

Notes from the design
---------------------

* With a plain cascode the CSA loop crossed at 2.8 MHz instead of 7 MHz with 10 pF at IN. The cause
  was M1's output conductance (0.66 mS at VDS = 0.15 V) against the 0.85 mS looking into the
  cascode. Regulating the lower cascode fixed it without more branch current.
* The regulator's own noise reaches the output through M1's output conductance. At 2.5 uA it was the
  largest contributor after M1, so it now runs at 10 uA.
* A MOS capacitor on the bleeder gate added more noise (its induced gate noise) than it removed, so the
  filter uses the bleeder's gate capacitance alone.
* Running XREG at 15 uA with the bias mirror gates on the filtered bleeder line cut the block ENC
  estimate from 826 to 804 e at tt, but in the channel it lowered the loop phase margin with 1 pF at
  IN to 47 deg at ss_cold, so the cell was left as it is. That was before the channel's PZOUT shunt
  and the degenerated bias copies. XREG later went to 20 uA and then to 40 uA, which took its share
  of the fine-range noise at TOTOUT from 5.4% to 3.3%. XDREP was halved with it to keep the density
  of XREG, so that X1 still tracks D1.
* A larger drop on the bleeder would cut its noise further (about a fifth of its power for 0.2 V),
  but IBAMP, which sits one drop and one VSG below VDD, is only 0.15 V above the saturation voltage of
  the IBAMP sink in the bias cell at tt (0.378 V against 0.230 V), and less at ss_cold.
