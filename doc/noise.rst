Noise budget
============

The channel's noise is judged at TOTOUT, the comparator input. The noise bench integrates the
.noise output from 100 Hz to 10 GHz and divides it by the linear peak response to 1 fC, so the
ENC it prints is an estimate. Every figure on this page is from the schematic at 10 pF and 20 nA
of leakage, run through ``signoff sim`` with the ``noise`` bench, unless it is called a diagnostic
run. The block shares are the bench's own "by block" list, which sums the device contributors in
power for each cell instance of the channel.

We aim at a budget in which the input device M1 carries at least half of the noise power, which
would put the ENC near 500 e at tt.

Where the noise comes from
--------------------------

Almost all of the noise at TOTOUT lies between 300 kHz and 30 MHz, the band that the pole-zero
network and the ToT integrator pass. The contributors fall into four groups:

* current noise added at D1 or IN, which the CSA treats exactly like M1's own noise (the bleeder,
  the cascode regulator through M1's gds, the Rf copies in csa_core)
* noise on the bias lines, which the current sources copy into the signal nodes
* voltage noise on PZOUT (the buffer's error amplifier, its reference and its gate loads), which
  Cpz and the 2 pF PZOUT shunt turn into a current into TOTIN
* the ToT stage's OTA input noise, which the integrator multiplies by about (C_in + Cf,tot)/Cf,tot,
  so it matters in the coarse range only, where the signal is four times smaller

What was changed
----------------

============================  ==============================================================
Cell                          Change
============================  ==============================================================
bias (sink gate line)         60 kOhm rppd and 5 pF MIM between the pass gates and the six
                              switched sinks (0.3 us), with its own standby pull-down
csa_amp                       0.1 V of rppd degeneration on the bleeder and on every copy of
                              the reference (47 widths for the bleeder), the bias branches
                              moved onto the filtered bleeder gate, the gate filter a 150 kOhm
                              rppd (90 kHz), the regulator XREG from 10 to 20 uA
current_buffer                the PZOUT reference stack filtered by 250 kOhm rppd and 2 pF
                              (was the stack's own 55 kOhm and 1 pF)
noise bench                   levels of the live state printed after each analysis, no op ahead
                              of the noise run, a reset before the AC run, rshunt 1 TOhm
============================  ==============================================================

The poly resistors do make noise in .noise: the rppd model contributes its body thermal noise
(and a small 1/f part) to the summary, and it shows up in the contributor list, for example the
beta multiplier's 84 kOhm at 3% of the power before the sink filter.

The bias noise reached the signal mostly through IBAMP. The bleeder's gate was filtered, but the
10 uA copy into the regulator (XPCN1) took the line unfiltered, and the line carries the 2 uA
reference five times over. Replacing the sink gate line by an ideal source in a diagnostic run
took the bias share from 20% to 1.5%, while doing the same on the I_d line changed nothing.

Budget by block, tt, POL 0
--------------------------

Before is the design of commit c41f5a2 run with this noise bench. After is run ``build/noise_c4``.
Shares are of the noise power at TOTOUT.

===============  ===========  ===========  ===========  ===========
Block            coarse,      fine,        coarse,      fine,
                 before       before       after        after
===============  ===========  ===========  ===========  ===========
M1 alone         16.2%        19.0%        23.7%        29.7%
csa_core         20.1%        23.8%        29.5%        37.2%
current_buffer   23.2%        27.2%        28.8%        37.4%
csa_amp          17.6%        20.8%        15.0%        18.7%
tot_stage        17.5%        1.8%         24.1%        2.8%
bias             20.3%        25.2%        1.0%         1.9%
bench (strip)    0.7%         0.8%         1.0%         1.2%
baseline_holder  0.4%         0.4%         0.6%         0.6%
csa_feedback     0.1%         0.1%         0.1%         0.2%
===============  ===========  ===========  ===========  ===========

The csa_core row includes M1. Its other entries are the two Rf copies into IN (XRFSRC and XRFSNK,
about 5% coarse and 7% fine after). The largest devices after the change are, coarse: M1 23.7%,
bleeder 6.5%, the ToT OTA's XL2, XM2, XM1, XL1 at 5.8, 4.8, 4.8 and 4.6%, XREG 3.8%. Fine: M1
29.7%, bleeder 8.1%, XREG 4.8%, XRFSRC 4.4%, the buffer's XA1 and XA2 at 3.6 and 3.3%.

Results
-------

==========================  =========  =========  =========  =========  ===============
Setting                     vrms (uV)  mV per fC  ENC (e)    threshold  run
                                                             (sigma)
==========================  =========  =========  =========  =========  ===============
tt, POL 0, coarse, before   2208       13.89      992        3.17       c41f5a2
tt, POL 0, fine, before     7902       55.09      895        3.54       c41f5a2
tt, POL 0, coarse           1879       13.97      839        3.73       build/noise_c4
tt, POL 0, fine             6341       54.79      722        4.42       build/noise_c4
tt, POL 1, coarse           1832       14.37      795        3.82       build/noise_pol1
tt, POL 1, fine             no op      no op      no op      no op      build/noise_pol1f
ss_hot, POL 0, coarse       1826       12.17      936        3.83       build/noise_sshot
==========================  =========  =========  =========  =========  ===============

Each of these runs printed the levels of its noise and AC analyses, and both were the same live
state: CSAOUT 0.61 to 0.72 V, TOTOUT 0.349 to 0.354 V, TOTIN 0.544 to 0.561 V, supply 671 to
693 uA. POL 1 coarse, which read a dead small-signal state before (0.0065 mV/fC), now reads
14.4 mV/fC. POL 1 fine stopped with 'timestep too small' in its transient operating point, so it
has no figure. The other corners (ss_cold, ff_cold) were not run.

The same design gave, at tt: 817.9 uW in the power bench (823 uW before), CSA loop phase margins
of 76.6 deg at 1 pF (crossover 50.9 MHz) and 106.7 deg at 10 pF (6.8 MHz) in ``build/noise_loop``,
and exactly 3 pulses in every POL and RANGE setting of the function bench in ``build/noise_fn``.

The target is not met. ENC is 839 e coarse and 722 e fine against 600 e, M1 takes 24 to 30% of
the power against at least 50%, and the thresholds sit at 3.7 to 4.4 sigma against 5.

Attempts at the target
----------------------

==  ==========================================================  ===================================
#   Change                                                      Result
==  ==========================================================  ===================================
1   sink gate filter of 200 kOhm and 5 pF (1 us), the csa_amp   no figure: in diagnostic runs the
    changes above with the bleeder resistor at 47 um, the       channel was still settling at the
    buffer reference filter, and 0.15 V of rppd degeneration    end of the 10 us transient op
    on the pMOS fold XFPI/XFPO                                  (TOTOUT 0.30 V, CSAOUT 0.48 V)
2   sink filter 50 kOhm (0.25 us), fold degeneration removed,   fine 717 e (build/noise_w, bench
    XREG at 30 uA, the buffer's error amplifier at twice the    without level prints), coarse
    current (XA1/XA2 20 um, 16 tail units, 8 load units each)   stopped in its operating point
3   sink filter 60 kOhm (0.3 us), XREG at 20 uA, error          839 e coarse, 722 e fine
    amplifier as before, bleeder resistor 47.5 um; bench with   (build/noise_c4)
    reset and rshunt
==  ==========================================================  ===================================

These are the three attempts. The remaining gap is set by blocks and devices outside the changed
cells, as the next section shows.

What stands in the way
----------------------

Coarse range. M1 gives 894 uV at TOTOUT and the ToT OTA's four input devices about 840 uV. These
two alone come to 1227 uV, or 548 e, so 600 e coarse cannot be reached without a quieter OTA
first stage in tot_stage, and then every other contribution must fall by about three in amplitude.

Fine range. M1 gives 3459 uV (394 e). The rest is spread: the buffer 37% (error amplifier, its
gate loads and the NB line about 17%, the mirrors about 12%), csa_amp 19% (bleeder 8.1%, XREG
4.8%, load XP1 2%) and the Rf copies in csa_core 7%. The next steps we see are:

* a filter on the buffer's NB and IBCB gate lines, which removes the common-mode tail noise that
  limited attempt 2, and then the doubled error amplifier (about 4% of the power for 12 uW)
* XREG at 30 to 40 uA once the operating point is robust (attempt 2 lost it)
* a larger drop on the bleeder, which needs the IBAMP sink XOAMP to keep saturation at ss_cold
  with IBAMP below 0.3 V
* degeneration of all four buffer mirrors together, so that the two folds keep the same poles
* a lower standing current in the Rf copies, which csa_core and csa_feedback share

Notes from the design
---------------------

* A 1 us filter on the sink gate line delayed every block at once, and ngspice's 10 us transient
  operating point ended with the channel unsettled (TOTOUT 0.30 V, diagnostic run). A 0.3 us filter settles, and
  its 530 kHz corner still removes the bias noise from the 3 to 30 MHz band.
* Degenerating the pMOS fold of the mirrored output by 0.15 V raised the buffer's share from 29%
  to 40% coarse (diagnostic runs), with XPB5 going from 1.7% to 8.1%. The degenerated diode's lower gm moved the FP
  pole into the band, so the common-mode noise of the gate loads and the tail no longer cancelled
  between the direct and the folded path. We removed it.
* Doubling the error amplifier's current halved its pair's share, but the doubled tail carried
  twice the noise of the NB line (XPB5 from 2.1% to 5.1% fine), so the net gain was 3.3% of the
  noise voltage for 12 uW. It is not kept until the NB line is filtered.
* With an ``op`` ahead of the noise run, the noise run's own operating point started from the
  state that op left and stopped with 'timestep too small' at vbl. The bench now runs no ``op``,
  takes the threshold from the pin sources, and resets the circuit before the AC run, so both
  analyses start from the same fresh state and land in the same live state. rshunt of 1 TOhm made
  the coarse run converge where it stopped at vbl. Whether a run converges still changes with
  small edits anywhere in the channel (a 20% change of the sink filter resistor flipped the
  coarse noise run one way and the 1 pF csa_loop run the other), because gmin and
  source stepping fail on the enabled channel and the 10 us transient fallback decides.
* Diagnostic runs, which located the bias path and split the noise into bands, used the bench's
  netlist with a noise-only control section run directly in ngspice. Their figures are not
  results.
