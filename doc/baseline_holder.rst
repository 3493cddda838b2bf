Baseline holder
===============

The holder is a gm-C integrator that senses TOTOUT against VBL and drives a sink into TOTIN
against a fixed source. XPO sources 3.5 uA, XNO sinks 0 to 7 uA under the control of the
integrator voltage VI, so the holder can push or pull 3 uA. Both are degenerated with rppd
(57 and 35 kOhm), which keeps their output noise near 4kT/R and the transconductance from VI
to TOTIN at about 18 uS.

In normal operation a slow integrator runs on an 8 nA tail into an 8 pF MIM capacitor. With
the ToT stage between TOTIN and TOTOUT (31 kOhm coarse, 125 kOhm fine) the loop crosses at 1 to
2 kHz in the coarse range and 4 to 9 kHz in the fine range with about 90 degrees of phase
margin. A full-scale pulse slews VI by under 1 mV and moves the output by under 15 nA.

At 4 to 5 nA a side the mirror of the slow integrator sits in deep weak inversion. At ff and
85 C its diode XN2 drops only about 75 mV (2.4 UT), so its current still depends on VDS, and a
cascode (XN1B, XN2B) keeps both bottom drains at the same voltage. The cascodes are long and
narrow (W/L 1/80), so that their own VGS is still about 120 mV at that corner and XN2B stays
saturated.

The slow pair corrects only about 0.13 nA per mV of TOTOUT, so every stray current into VI moves
the settled baseline. The switches on VI (XSH, XSFH, XSF and the preset switch XPS) have minimum
gates, because their gates sit at VDD while they are on and a thin gate tunnels. A 0.15/5 um switch
passes 0.66 nA at ff_cold and 1.2 nA at ff and 85 C, a minimum one about 6 pA. In normal mode XSF
is open, and XFP ties the fast integrator's output VF to VR, a few tens of mV from VI. The open XSF
then sees almost no drain-source voltage and a negative VGS. With VF at VSS the open switch would
draw 2.3 nA out of VI at ff and 85 C. The largest stray left is the gate current of the output
sink XNO, about 20 pA at ff and 85 C.

While RDYB is high a second, fast integrator is connected to VI through XSF. It has its own
40 um2 pair and a wide cascoded mirror on a 2 uA tail, which raises the loop crossover about 100
times, so the holder cancels a 0.8 uA change of the leakage current (a POL change) within 5 us.
The slow integrator keeps its own operating point in both modes. At the end of the ready delay
XSF opens and the tail current is steered to VSS. A separate timer raises the slow tail by
24 nA for the first 3 us of the ready delay, because after power-up or EN its nA nodes would
otherwise still be settling when the ready delay ends.

Both integrators are cut from VI while INR is low, that is while the CSA is out of range and while
the CSA feedback is boosted in the first half of the ready delay. During that time VI is tied
through XPS to VR, the gate of a quarter-size replica of the output sink (XNR, 120 kOhm) fed with
1 uA from a copy of XPD. VR is the level at which XNO sinks about the 3.5 uA of XPO, so when the
hold ends the fast integrator starts from a balanced output and only has to take up the leakage
and the step that the end of the boost leaves on PZOUT.

The preset is needed at the slow cold corner. There the CSA comes into range about 6 us after EN
and the boost ends only about 3 us before RDY rises. VI used to start at VSS, and the boosted CSA
pulled TOTIN down so far that the fast integrator ran VI into VSS again. After the boost VI had to
climb 0.3 V through XSF, which the fast integrator's 1 uA could not do before RDY. The slow
integrator then needs far more than 30 us to close the rest, because in the fine range its loop
time constant is about 100 us at ss_cold. In a transient from power-up (ss_cold, POL 0, fine,
diagnostic deck) TOTOUT was still 21 mV under VBL when RDY rose, against 5.6 mV with the preset.

Ports
-----

====== ========= ===============================================
Port   Direction Use
====== ========= ===============================================
TOTOUT in        ToT stage output
VBL    in        baseline pin
TOTIN  out       correction current, compliance 0.45 to 0.65 V
IBBLH  in        1 uA drawn by the bias sink
RDYB   in        high during the ready delay, selects fast mode
INR    in        low while the CSA is out of range or boosted, holds and presets VI
====== ========= ===============================================

Device sizes and operating points (tt, normal mode, 0.4 uA of leakage current)
------------------------------------------------------------------------------

======== ================== ========= ====== ===============================
Device   W/L (um)           I (uA)    gm/ID  Role
======== ================== ========= ====== ===============================
XPD      0.9/2, 2 fingers   1.0       8.7    IBBLH diode, 200 kOhm degeneration
XPT      0.3/90             0.008     8.6    slow tail
XM1/2    10/4, 2 fingers    0.004     33     slow pair
XN1/2    1/25               0.004     30     slow mirror, VDS 141 mV
XN1B/2B  0.5/40             0.004     29     slow mirror cascodes
XSH      0.3/0.13                            hold switch of the slow integrator
XSF      0.3/0.13                            fast integrator's switch, open in normal mode
XSFH     0.3/0.13                            hold switch of the fast integrator
XFP      0.3/0.13                            ties VF to VR in normal mode
XPS      0.3/0.13                            preset switch
XPB      1.8/2, 4 fingers   2.0       7.6    fast tail, steered
XM1F/2F  10/4, 2 fingers    0.97      16     fast pair (fast mode)
XN1F/2F  40/4, 8 fingers    0.97      29     fast mirror (fast mode)
XCI      MIM 73 x 73                         8 pF
XNR      10/4, 2 fingers    1.0              replica of XNO for the preset, 120 kOhm
XPO      3.15/2, 7 fingers  3.5       8.8    output source, 57 kOhm
XNO      40/4, 8 fingers    3.9       24     output sink, 35 kOhm
======== ================== ========= ====== ===============================

Results
-------

Schematic simulations of the holder's block testbenches of the first cut (not kept in the repository), with the ToT stage replaced by a stand-in: TOTIN is
held at 0.55 V by a source whose current sets TOTOUT = VBL - R I through a controlled source and
a 20 ns RC (R = 31 kOhm coarse, 125 kOhm fine). IBBLH is an ideal 1 uA. The leakage current
into TOTIN is 0.4 uA and reverses at 1 us in fast mode. The loop gain is taken with the loop
broken at TOTOUT for AC only.

================================== ========= ========= ========= =========
Figure                             tt        ss_hot    ss_cold   ff_cold
================================== ========= ========= ========= =========
crossover, normal, coarse / fine   1.5/6.1k  1.0/3.9k  1.4/5.6k  2.2/8.9k
phase margin, normal (deg)         89/87     90/88     89/87     89/86
crossover, fast, coarse / fine     180/718k  116/465k  150/600k  242/957k
phase margin, fast (deg)           87/76     88/79     87/78     86/72
settling to 1 mV, coarse (us)      2.9       4.3       3.8       2.2
settling to 1 mV, fine (us)        0.9       1.4       1.2       0.6
error at end of fast mode (mV)     0.16      -0.03     0.35      0.19
output step, full-scale pulse (nA) 3.6       3.0       3.6       4.8
normal-mode offset, op (mV)        -0.5      -1.6      -0.1      -1.0
supply incl. IBBLH (uA)            6.5       6.5       6.5       6.5
================================== ========= ========= ========= =========

The output range at TOTIN = 0.45 and 0.65 V is at least 3.3 uA of source and 3.27 uA of sink
at every corner (3.27 uA sink at ss_hot with TOTIN at 0.45 V). Over 24 mismatch samples at tt
the offset is 0.95 mV rms in normal mode and 0.85 mV rms in fast mode.

In the channel (schematic channel with the extracted CSA core, ``signoff run`` on the files of
commit 3db76e6) the ``baseline`` bench gives a shift of at most 1.00 mV for 0 to 20 nA in all 24
settings of the six sign-off corners. Its operating points were 30 us transients from zero, so they
showed the shift, not where TOTOUT finally rests. The bench now takes Newton's operating points,
the settled DC state, and in the CI run of commit b143df7 the shift is 0.015 to 0.086 mV in the 24
settings: settled, the holder takes out the leakage's shift. The ``linearity`` bench waits 300 us, and there
TOTOUT rests 0.81 mV below to 0.72 mV above VBL before the first hit at every corner, with at most
0.31 mV of drift over the 40 us before it (ss_cold coarse, the slowest loop).

Design notes
------------

- A single integrator with its tail boosted by 250 times in fast mode could not keep its mirror
  in headroom, and when the boost ended the charge on its mirror gates (about 0.4 pF over 0.1 V)
  was copied onto VI, a 0.24 uA kick. The separate fast integrator removes that.
- A 5 pF MOS capacitor on IBBLH leaked about 7 nA and let I0 drift for 30 us after power-up. It
  is now a MIM capacitor.
- Switching the boost source off kicked IBBLH and the output source by 0.3 uA for 100 ns, so its
  current is steered to VSS instead (2 uA more in normal mode).
- The timer and start currents first came from the degeneration node of the IBBLH diode, and
  their mode-dependent load moved the output source by 0.2 uA.
