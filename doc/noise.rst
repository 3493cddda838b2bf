Noise budget
============

The channel's noise is judged at TOTOUT, the comparator input. The noise bench integrates the
.noise output from 100 Hz to 10 GHz and divides it by the linear peak response to 1 fC in a 5 ns
pulse (tauc = 5 ns), so the ENC it prints is an estimate, and it is the ENC for that pulse: the peak
falls with a longer collection time (table below), and the ENC rises with it. Every figure on this page comes from ``signoff sim`` on
``signoff/baltot.toml`` with the ``noise`` bench at 10 pF and 20 nA of leakage. That is the
schematic channel with the extracted CSA core. A figure from anything else is called a diagnostic
run. The block shares are the bench's own "by block" list, which sums the device contributors in
power for each cell instance. M1 is the sum of the 60 extracted fingers of the input device.

The threshold row compares the threshold with the rms noise at TOTOUT in volts, not in electrons.
A change that raises the gain from IN to TOTOUT lowers the ENC but leaves ``threshold_sigma``
where it was, unless the threshold moves with the gain.

Thresholds
----------

The comparator fires at VTH, which the chip's DAC sets above VBL. The benches use 11 mV in the
coarse range and 28 mV in the fine range. Both must sit at 5 sigma of the noise at every corner and
still well below the signal of a hit at 10% of full scale (3.8 fC coarse, 0.95 fC fine). The peaks
below are TOTOUT above VBL in a diagnostic transient at tt, POL 0, with the channel's own pins and
load and one hit of 10% of full scale at each collection time. Before each hit TOTOUT sat 1.0 to
1.3 mV (coarse) and 4.4 to 6.8 mV (fine) above VBL.

=======  =========  ==============  ==============  ==============  ==========  ===============
Range    Threshold  Peak at 5 ns    Peak at 10 ns   Peak at 25 ns   Threshold   Threshold at
         above VBL                                                  in charge   25 ns, of peak
=======  =========  ==============  ==============  ==============  ==========  ===============
coarse   11 mV      54.4 mV         49.9 mV         40.1 mV         0.78 fC     27%
fine     28 mV      62.5 mV         53.3 mV         44.9 mV         0.50 fC     62%
=======  =========  ==============  ==============  ==============  ==========  ===============

The charge is the threshold over the small-signal gain of the tt noise run (14.1 and 55.5 mV/fC).

The coarse threshold was 7 mV, which put it at 3.8 to 3.9 sigma at tt. The ToT OTA alone gives
about as much noise at TOTOUT as M1 in the coarse range, so no change in the blocks ahead of it can
bring 7 mV to 5 sigma. We raised the coarse threshold to 11 mV. It is 6.0 sigma at tt and at least
5.8 sigma in every corner run that finished, and it still sits at about a fifth of the 10% signal at 5 ns.

The fine threshold cannot move. At 25 ns the 10% hit peaks at only 1.6 times the threshold,
which is why the fine range's low end sets the INL. The fine range has to reach 5 sigma by lower noise, that is
at most 5.6 mV rms at TOTOUT, or an ENC of about 630 e at the tt gain.

Where the noise comes from
--------------------------

Almost all of the noise at TOTOUT lies between 300 kHz and 30 MHz, the band that the pole-zero
network and the ToT integrator pass. The contributors fall into four groups:

* current noise added at D1 or IN, which the CSA treats exactly like M1's own noise (the bleeder,
  the cascode regulator through M1's gds, the Rf copies in csa_core)
* noise on the bias lines, which the current sources copy into the signal nodes
* voltage noise on PZOUT (the buffer's error amplifier, its gate loads and its reference), which
  Cpz and the 2 pF PZOUT shunt turn into a current into TOTIN, and the drain noise of the buffer's
  mirrors, which adds to the output current directly
* the ToT stage's OTA input noise, which the integrator multiplies by about (C_in + Cf,tot)/Cf,tot,
  so it matters in the coarse range only, where the signal is four times smaller

Changes
-------

==============================  ============================================================
Cell                            Change
==============================  ============================================================
bias (sink gate line)           60 kOhm rppd and 5 pF MIM between the pass gates and the six
                                switched sinks (0.3 us), with its own standby pull-down
csa_amp                         0.1 V of rppd degeneration on the bleeder and on every copy
                                of the reference, the bias branches on the filtered bleeder
                                gate, a 150 kOhm rppd gate filter (90 kHz)
csa_amp (this round)            XREG from 20 to 40 uA (XPCN1 and XRCN1 doubled, XDREP halved
                                to keep the D1 replica at the density of XREG)
current_buffer                  the PZOUT reference stack filtered by 250 kOhm rppd and 2 pF
current_buffer (this round)     error amplifier at twice the current (XA1 and XA2 at 20 um,
                                16 tail units, 8 gate-load units a side), NB line filtered by
                                250 kOhm rppd and 2 pF (230 kHz)
noise bench (this round)        ``optran`` given again after the reset, transient operating
                                point in 5 ns steps
pins (this round)               coarse threshold from 7 to 11 mV
==============================  ============================================================

Doubling the error amplifier's current halves the PZOUT noise power of its pair and of its gate
loads, because their noise is referred to PZOUT through the pair's gm. Before the NB filter, the
doubled tail carried twice the noise of XNB and XPB5 into GN and GQ and ate up most of the gain.
The regulator's noise reaches the output through M1's output conductance, so doubling its current
roughly halves its share.

The changes add 30 uA, 10 uA in the error amplifier and 20 uA in the regulator.

Budget by block at tt
---------------------

Shares of the noise power at TOTOUT in the tt run ``build/noise_final_tt``. The csa_core row
includes M1.

===============  ===========  ===========  ===========  ===========
Block            POL 0        POL 1        POL 0        POL 1
                 coarse       coarse       fine         fine
===============  ===========  ===========  ===========  ===========
M1 alone         26.6%        28.5%        34.5%        38.0%
csa_core         32.4%        35.1%        42.6%        47.4%
current_buffer   23.7%        18.4%        30.7%        24.2%
csa_amp          14.3%        15.4%        18.7%        20.6%
tot_stage        25.8%        27.6%        2.9%         3.2%
bias             2.3%         1.9%         3.1%         2.5%
bench (strip)    0.9%         1.0%         1.2%         1.4%
baseline_holder  0.5%         0.5%         0.6%         0.6%
csa_feedback     0.1%         0.1%         0.1%         0.1%
comparator       0.0%         0.0%         0.0%         0.0%
total (uV rms)   1825         1765         6160         5911
===============  ===========  ===========  ===========  ===========

M1 alone gives 940 uV coarse and 3620 to 3640 uV fine. The other csa_core entries are the two Rf
copies into IN (5 to 9%). The largest single devices are the bleeder (7 to 10%), the ToT OTA's
input pair and loads XL2, XM1, XM2 and XL1 (5 to 6% each, coarse only) and XREG (2.5 to 3.6%). In
the buffer the mirrors carry 12.5% (POL 0) and 6.4% (POL 1) coarse, 16.6% and 8.7% fine, because
POL 0 takes the mirrored output through a second fold. The error amplifier and its gate loads
carry 8 to 12%.

Results
-------

The current design has the lag of the ToT pair gates in the fine range (ToT stage page), D1 at M1's
VGS, the reworked current buffer and the fine range's extra Miller zero resistance (ToT stage page;
Design failures at channel level, section "ENC at ff and 85 C"). The figures come from ``signoff run
signoff/baltot.toml`` on commit 35f0129 (schematic channel with the extracted CSA core). Every run
passed the bench's check of the live state:

================================  =========  =========  =========  =========
Corner, setting                   vrms (uV)  mV per fC  ENC (e)    threshold
                                                                   (sigma)
================================  =========  =========  =========  =========
tt, POL 0, coarse                 1847       13.11      879        5.95
tt, POL 0, fine                   8079       68.11      740        3.47
tt, POL 1, coarse                 1806       13.28      849        6.09
tt, POL 1, fine                   7835       68.99      709        3.57
ss_hot, POL 0, coarse             1786       11.52      968        6.16
ss_hot, POL 0, fine               7430       58.44      794        3.77
ss_hot, POL 1, coarse             1756       11.76      931        6.27
ss_hot, POL 1, fine               7265       59.87      757        3.85
ss_cold, POL 0, coarse            1541       11.04      871        7.14
ss_cold, POL 0, fine              6542       57.74      707        4.28
ss_cold, POL 1, coarse            1516       11.25      841        7.25
ss_cold, POL 1, fine              6400       58.93      678        4.38
ff_cold, POL 0, coarse            2003       15.03      832        5.49
ff_cold, POL 0, fine              9197       79.26      724        3.04
ff_cold, POL 1, coarse            1948       15.09      806        5.65
ff_cold, POL 1, fine              8864       79.58      695        3.16
ff, 1.14 V, 85 C, POL 0, coarse   2185       14.00      974        5.04
ff, 1.14 V, 85 C, POL 0, fine     9684       72.20      837        2.89
ff, 1.14 V, 85 C, POL 1, coarse   2145       14.28      937        5.13
ff, 1.14 V, 85 C, POL 1, fine     9459       73.77      800        2.96
ff, 1.26 V, 85 C, POL 0, coarse   2246       14.36      976        4.90
ff, 1.26 V, 85 C, POL 0, fine     10065      74.68      841        2.78
ff, 1.26 V, 85 C, POL 1, coarse   2194       14.56      941        5.01
ff, 1.26 V, 85 C, POL 1, fine     9762       75.79      804        2.87
================================  =========  =========  =========  =========

The lag lets a fine hit collect on Cf before the pair discharges it, so the fine gain to TOTOUT
rose from about 55 to 70 mV/fC at tt and the fine ENC from 693 to 734 e (POL 0). The 28 mV
threshold is now 0.41 fC at tt instead of 0.50 fC, and ``threshold_sigma`` in the fine range is
3.04 to 4.38 at the four corners of the limits and 2.78 to 2.96 at ff with 85 C. A fine threshold
set to the same charge as before (35 mV at tt) would sit at about 4.3 sigma. In the coarse range
the row is met at 5.01 to 5.13 sigma at ff with 85 C except at 1.26 V, POL 0, with 4.90.

The table below is the same bench before the lag and before the holder changes.

==========================  =========  =========  =========  =========  =========================
Corner, setting             vrms (uV)  mV per fC  ENC (e)    threshold  run
                                                             (sigma)
==========================  =========  =========  =========  =========  =========================
tt, POL 0, coarse           1825       14.10      808        6.03       build/noise_final_tt
tt, POL 1, coarse           1765       14.20      776        6.23       build/noise_final_tt
tt, POL 0, fine             6160       55.51      693        4.54       build/noise_final_tt
tt, POL 1, fine             5911       56.09      658        4.74       build/noise_final_tt
ss_hot, POL 0, coarse       1805       12.50      901        6.09       build/noise_final_ss_hot
ss_hot, POL 1, coarse       1744       12.63      862        6.31       build/noise_final_ss_hot
ss_hot, POL 0, fine         6070       49.23      770        4.61       build/noise_final_ss_hot
ss_hot, POL 1, fine         5823       50.02      727        4.81       build/noise_final_ss_hot
ss_cold, POL 0, coarse      1540       12.44      773        7.14       build/noise_final_ss_cold
ss_cold, POL 1, coarse      1474       12.21      754        7.46       build/noise_final_ss_cold
ss_cold, POL 0, fine        5251       49.67      660        5.33       build/noise_final_ss_cold
ss_cold, POL 1, fine        4911       48.17      636        5.70       build/noise_final_ss_cold
ff_cold, POL 0, coarse      stopped    stopped    stopped    stopped    build/noise_final_ff_cold
ff_cold, POL 1, coarse      1897       16.00      740        5.80       build/noise_final_ff_cold
ff_cold, POL 0, fine        6670       62.51      666        4.20       build/noise_final_ff_cold
ff_cold, POL 1, fine        6397       63.09      633        4.38       build/noise_final_ff_cold
==========================  =========  =========  =========  =========  =========================

Every run that finished printed the levels of its noise and AC analyses, and both were the same
live state. The 25 pF setting of the ENC stretch row was not run.

Before this round, the same bench at tt gave 875 and 825 e coarse (POL 0 and 1, 3.8 and 3.9 sigma
at 7 mV) and 748 e fine POL 0 (4.5 sigma), and the AC run of POL 1 fine landed in a dead state
(``build/noise_tt0``). Part of the ENC gain comes from a higher gain to TOTOUT (52.1 to 55.5
mV/fC fine), which XREG's extra current gives through the CSA loop, and that part does not show in
``threshold_sigma``.

The coarse range meets the threshold row in every run that finished. The fine range meets it at
ss_cold (5.33 and 5.70 sigma) and misses it at tt, ss_hot and ff_cold (4.20 to 4.81 sigma), with
ff_cold POL 0 the worst because its gain, and with it the noise in volts, is the highest. The ENC
aims are not met either. At tt the ENC is 658 to 808 e against 600 e, and at the worst corner
(ss_hot) 727 to 901 e against 750 e. M1 carries 27 to 38% of the noise power at tt, against the aim
of half. The ff_cold POL 0 coarse run stopped with 'timestep too small' in its transient operating
point, so it has no figure. The same deck with a 10 fF load on the comparator's node C, run directly
in ngspice as a diagnostic, converged and gave 1960 uV, 15.87 mV/fC, 771 e and 5.61 sigma.

The same design gave these figures from the other benches at tt, and the CSA loop also at ss_cold.

=======================  ==========================================================  ========================
Bench                    Figure                                                      run
=======================  ==========================================================  ========================
power                    858.0 uW (POL 0 both ranges, POL 1 fine), POL 1 coarse      build/noise_power
                         stopped with 'timestep too small' at 3.4 us
csa_loop, tt             113.5 deg at 1 pF (26.1 MHz), 99.0 deg at 10 pF (6.5 MHz)   build/noise_loop_tt
csa_loop, ss_cold        94.4 deg at 1 pF (48.1 MHz), 100.1 deg at 10 pF (5.9 MHz)   build/noise_loop_sscold
function                 3 pulses in POL 0 fine and POL 1 coarse, POL 0 coarse       build/noise_fn
                         stopped at 5.7 us and POL 1 fine at 50.7 us
modes                    2 pulses in all four settings                               build/noise_modes
pz                       tail 0.49% (POL 0) and 0.33% (POL 1)                        build/noise_pz
=======================  ==========================================================  ========================

The power is 40 uW above the 818 uW of the last full run, for the 30 uA added. The three stopped
transients are new at tt. They are the same kind of stall as the operating points above, and two
of them fall in the power-up, 3 to 5 us after enable, like the one traced to the comparator's
flip.

What stands in the way
----------------------

Coarse range. M1 gives 940 uV at TOTOUT and the ToT OTA's input pair with its mirror load 850 uV.
These two alone come to about 1270 uV, or 560 e at the tt gain, so 600 e coarse cannot be reached
without a quieter OTA first stage in tot_stage. Since the noise there is the pair's and the load's
thermal noise referred to TOTIN and multiplied by (C_in + Cf,tot)/Cf,tot, a first stage at twice
the current, or with the loads at a lower gm/ID, would be the direct cut.

Fine range. To reach 5 sigma at 28 mV the noise at TOTOUT has to fall from 6160 to 5600 uV (POL 0,
tt), that is 17% of the power. What is left in the cells we own is spread thin: the bleeder (9%),
the buffer mirrors (17%, set by the class-AB standing current), the error amplifier and its loads
(11%), XREG (3%) and the load XP1 (2%). The next steps we see are:

* a larger drop on the bleeder, worth about a fifth of its power for 0.2 V, once the IBAMP sink in
  the bias cell has room (IBAMP is 0.378 V at tt against that sink's 0.23 V saturation voltage)
* the Rf copies in csa_core (7.5 to 8.7% fine), which a lower standing current in the feedback
  transconductor would cut
* the 2 pF PZOUT shunt in csa_core, which adds a third to Cpz in the path that turns PZOUT noise
  into a TOTIN current, so every PZOUT noise source would lose about 44% of its power without it
* a lower standing current in the buffer, which needs a more robust way to set it than the
  difference between the gate loads and half the tail

Attempts at the target
----------------------

==  ==========================================================  ===================================
#   Change                                                      Result
==  ==========================================================  ===================================
1   sink gate filter of 200 kOhm and 5 pF (1 us), bleeder       no figure: the channel was still
    degeneration, the buffer reference filter, 0.15 V of rppd   settling at the end of the 10 us
    on the pMOS fold XFPI/XFPO                                  transient operating point
2   sink filter 50 kOhm, fold degeneration removed, XREG at     fine 717 e, coarse stopped in its
    30 uA, the error amplifier at twice the current             operating point
3   sink filter 60 kOhm (0.3 us), XREG at 20 uA, error          839 e coarse, 722 e fine (tt,
    amplifier as before, bleeder resistor 47.5 um               POL 0, schematic core)
4   XREG at 40 uA, the error amplifier at twice the current,    stopped at tt in both POL 0
    the NB and the IBCB lines filtered                          operating points
5   as 4 without the IBCB filter                                808 e coarse, 693 e fine, 4.55
                                                                sigma fine (tt, POL 0)
6   as 5 with half the buffer's replica current                 800 e coarse, 683 e fine, 4.64
                                                                sigma fine (tt, POL 0), not kept
==  ==========================================================  ===================================

Attempts 1 to 3 ran on the schematic CSA core, 4 to 6 on the extracted one. Attempt 5 is the
design as it stands.

Notes from the design
---------------------

* A 1 us filter on the sink gate line delayed every block at once, and ngspice's 10 us transient
  operating point ended with the channel unsettled. A 0.3 us filter settles, and its 530 kHz
  corner still removes the bias noise from the 3 to 30 MHz band.
* Degenerating the pMOS fold of the mirrored output by 0.15 V raised the buffer's share from 29%
  to 40% coarse (diagnostic runs). The degenerated diode's lower gm moved the FP pole into the
  band, so the common-mode noise of the gate loads and the tail no longer cancelled between the
  direct and the folded path.
* The rppd model contributes its body thermal noise to the .noise summary, and it shows up in the
  contributor list, so poly filter resistors count.
* Flicker noise is negligible at TOTOUT. Every large contributor is the channel thermal noise of a
  device (for example 9.6e-4 against 6e-6 for XFPO's two entries in the fine run).
* The noise bench's operating points are Newton's, started from the nodesets of
  ``benches/nodesets`` (``tools/nodesets.py``), and land in the settled DC state. gmin and source
  stepping fail on the enabled channel, and the 30 us transient from zero that the bench used
  before is now its fallback. Whether that transient converged changed with small edits anywhere
  in the channel and with its step; one of its stops was traced to the comparator's flip as TOTOUT
  rises through VTH during power-up.
