Verilog-A model
===============

``model/baltot.va`` is a continuous-time model of the whole channel with the pins of ``baltot``
(IN, OUT, VTH, VBL, POL, RANGE, EN, VDD, VSS). ``make model`` compiles it with OpenVAF into
``build/model/baltot.osdi``. It uses ddt, tanh and exp with internal nodes only, because OpenVAF
compiles cross, timer, transition, idtmod and absdelay but gives wrong results with them.

Equations
---------

The CSA is M1's transconductance gm1 into an output node loaded by ``csa_load``, with Cf from IN to
that node and the Rf copy returning (V_csa - V_rest)/Rf into IN. The pole-zero output is G times the
Cf and Rf currents, G·(Cf dV_csa/dt + (V_csa - V_rest)/Rf), which is exactly -G times the strip
current when IN holds still. It passes one pole (``tau_buffer``) and POL then picks the sign that
makes TOTOUT rise. A hit of the wrong sign drives TOTOUT down, and only its return can cross VTH.

Both the model and the transistors overshoot on that return, the transistors from smaller hits. In
diagnostic runs of the function sequence with wrong-sign hits 24.5 and 44.5 us after enable
(schematic channel with the extracted CSA core, 10 pF, 20 nA, tauc = 10 ns; not kept), a fifth of
the fine full scale (1.9 fC) gave a false pulse of 22 to 35 ns, 0.12 to 0.15 us after the hit, at
tt and ff_cold in both polarities, and so did half of it. In the coarse range a fifth (7.6 fC) gave
none; half (19 fC) gave one at ff_cold in both polarities and none at tt. The model, in diagnostic
runs of the model bench's model deck with its tt cards (wrong-sign hits of a fifth, half and all of
full scale 25, 45 and 65 us after the start, then a hit of the right sign; not kept), gave no pulse
for a fifth in any POL and RANGE setting, nor for half or all of the coarse full scale, and one for
half and for all of the fine full scale, 0.19 and 0.32 us after the hit.

The ToT stage is an OTA with one pole (DC gain ``ota_gain``, gain-bandwidth ``ota_gbw``) holding
TOTIN, Cf,tot from TOTOUT to TOTIN and C_in from TOTIN to ground. The Krummenacher pair returns
I_d·tanh((V_FB - VBL)/knee) into TOTIN, where knee stands for 2nUT and V_FB follows TOTOUT through
a first-order lag (``lag_coarse``, ``lag_fine``). In the fine range the lag is mostly the RC in
front of the pair gates. In both ranges it also holds the pair's own delay, which comes from the
tail node that has to follow FB near balance. TOTOUT clips between ``totout_floor`` above VSS and
``totout_headroom`` below VDD. The OTA's own state is pulled back to the clip level, so it does not
wind up, and the charge that the clipped OTA cannot take sits on C_in until the pair has removed it.
With the pair saturated the width is G·Q/I_d plus a constant.

The baseline holder integrates blh_tail·tanh((TOTOUT - VBL - blh_offset)/blh_knee) on blh_cap and
sinks blh_gout times that voltage from TOTIN, so TOTOUT settles at VBL + blh_offset and the holder's
current slews at blh_gout·blh_tail/blh_cap. The comparator is a decision node d between -1 and 1
that follows tanh(10·x/(h/2)) with x = TOTOUT - VTH - offset + d·h/2 and the time constant
``cmp_delay``, which gives a hysteresis h. OUT is VDD·EN·(1 + d)/2 through 1 kOhm. RANGE switches
I_d, knee, Cf,tot, C_in and the lag, and EN holds OUT low and stops the signal current.

Parameters
----------

The command bench ``model`` (``tools/model_bench.py``) takes the parameters from four block runs
at the corner through the sign-off header and netlist, and writes them to ``model_parameters.txt``
in its run folder, one card for each POL and RANGE. The gain run (csa_core, csa_feedback, csa_amp,
current_buffer and bias, with TOTIN held at 0.58 V) runs once for each polarity. The ToT run
(tot_stage, comparator and bias, with TOTIN held at VREF) runs once for each range. In RANGE 0 it
also carries the baseline holder and ends with an AC run of the OTA.

==================  =========================================================  ====================
Parameter           Block run                                                  tt value
==================  =========================================================  ====================
gain (G)            gain run: charge into TOTIN over a 19 fC hit, 2.8 us       19.76 / 20.03
                    (POL 0 / 1); a 4.75 fC hit gives G for the fine range
cf, rf              gain run: CSAOUT step and its decay from 0.4 to 1.6 us     315 fF, 1.84 MOhm
gm1                 gain run: M1's drain current (an ammeter between the       11.7 mS
                    core's D1 and csa_amp) fitted to IN over 100 ns of a hit
csa_load            gain run: the load that gives the 10-90% rise of CSAOUT    7.0 pF
                    with gm1 at 10 pF
in_level,           gain run: IN and CSAOUT before the hit                     0.217 V, 0.613 V
csa_level
tau_buffer          gain run: delay of the TOTIN charge behind CSAOUT          14.5 / 11.5 ns
id_coarse, id_fine  ToT run: pair current at FB = VBL + 0.3 V against          2.952 / 0.738 uA
                    FB = VBL
knee                ToT run: tanh fitted from 20 to 280 mV                     104 / 104 mV
cftot               ToT run: charge of a 20 mV FB step on the saturated        681 / 136 fF
                    pair, up and down, 150 ns each
lag_coarse,         ToT run: charge of a 20 mV FB step at VBL over 200 ns,     6.9 / 15.3 ns
lag_fine            less Cf,tot's share, over the pair's current step
ota_gain, ota_gbw   ToT run, RANGE 0, AC: TOTOUT over (SENSE - VREF) with      393, 231 MHz
                    SENSE in a DC loop of 0.2 around VBL; gain at 100 Hz,
                    gain-bandwidth 10·f where the gain falls through 10
blh_gout,           ToT run, RANGE 0: holder output held at VREF, its TOTOUT   19.6 uS, 4.3 nA,
blh_tail,           input 10 and 200 mV above and below VBL for 4 us each.     63 mV, -2.0 mV
blh_knee,           Current slope over VI slope gives blh_gout, VI's slew on
blh_offset          the 8 pF of blh_cap gives blh_tail, the small over the
                    large steps' rate gives blh_knee, and the zero of the
                    small steps' rate gives blh_offset
cmp_offset,         ToT run: comparator input ramped at 2 mV/us                0.20 mV, 2.06 mV
cmp_hysteresis
==================  =========================================================  ====================

tau_K = Cf,tot·knee/I_d comes out at 24.0 ns (coarse) and 19.2 ns (fine) at tt. C_in, cgs, the
CSA's DC gain, blh_cap (the 8 pF integrating capacitor), the clip levels and the comparator's delay
keep their defaults.

The defaults of the fitted parameters in ``model/baltot.va`` are not the fit at any corner, tt
included, so they are no corner of the model. A run of the model takes the card of its corner, POL
and RANGE from the model bench's ``model_parameters.txt`` at that corner, as the comparison below
and the records do. The tt values above come from the sign-off run of commit 35f0129
(``build/signoff/baltot/spec/model/tt``).

Cf,tot is read on the saturated pair because there the pair's current does not move with FB, so
the step's charge is Cf,tot's alone. At VBL the step's charge falls short of Cf,tot·20 mV by the
pair's current step times its lag. The spike through Cf,tot lasts several ns at the slow corners
(its series switches are slower there), so the lag cannot be read from the shape of the current.
An earlier version did that and gave a lag of -11 ns and Cf,tot of 464 fF at ss_cold. The up and
down FB ramps give Cf,tot less gm·lag near VBL and Cf,tot alone on the saturated pair, which the
bench prints as ``cftot_ramp`` and ``cftot_ramp_saturated`` to check both steps.

Every block run checks that its block is in its working state and fails otherwise:

==================  ===============================================  =================
Run                 Level                                            Window
==================  ===============================================  =================
gain                IN, CSAOUT and M1's current before the hit       0.1-0.5 V,
                                                                     0.4-0.85 V,
                                                                     200-1000 uA
ToT                 VREF, and TOTOUT less VBL in the OTA's DC loop   0.4-0.8 V,
                                                                     ±100 mV
ToT                 I_d (coarse, fine)                               1-6 uA, 0.2-1.6 uA
ToT, holder         VI and the holder's rest current                 0.1-0.8 V, ±2 uA
ToT, AC             TOTOUT, VREF and the OTA's tail current, from    0.25-0.45 V,
                    the AC run's own operating point                 0.4-0.8 V, 4-20 uA
==================  ===============================================  =================

A run also fails when a current or voltage moves the wrong way: M1's drain current against IN,
the pair's current against FB, the holder's current against TOTOUT, or an OTA that does not invert.

Comparison with the transistors
-------------------------------

The bench then runs the transistor channel (``design/baltot.spice`` through the sign-off netlist,
extracted CSA core) with hits of 10, 40, 70 and 100% of full scale at tauc = 10 ns, 4 us apart, one
ngspice run for each range and polarity with a 5 ns maximum step, and the model on the same hits.
Each ToT gain is the slope of a straight line fitted to width against charge. It prints
``tot_gain_error_pct``, the largest ``|model / transistors - 1|`` in %, and ``pair_change_pct``, the
change of a coarse 4 fC hit's width 1 us after a full-scale hit against the same hit alone, from
the model in both polarities.

The transistor channel is not settled when its hits come, 20 us after enable. Its ready delay ends
while the front is still moving, and the slow integrator of the holder then needs about 100 us to
bring TOTOUT back to VBL, where it settles within 1 mV. The channel's TOTOUT before the first hit is
printed as ``baseline_polP_rangeR_mv``. It is 6.7 mV below VBL at ss_cold POL 0 coarse and up to
11.6 mV above it at ff_hot_low POL 0 fine, and a baseline above VBL makes every pulse longer. The
model's holder settles exactly, so the model runs twice on each set of hits: once with its
holder's zero moved to the channel's standing baseline, which gives ``tot_gain_error_pct``, and once
on its own baseline, which gives ``tot_gain_error_own_baseline_pct``. Every other parameter is the
same in both.

Results
-------

The figures below come from the ``model`` bench of ``signoff run signoff/baltot.toml`` on commit
35f0129, at each of the six sign-off corners, with the schematic channel on the extracted CSA core.
ngspice stopped the bench at tt (in the transistor channel run of POL 0 coarse, at 20.13 us) and
at ff_hot_low (in the fine ToT block run, at 7.79 us). Their rows come from the stand-ins, the
same bench with gear of order two (``make standin``); at tt its block runs read Cf,tot 3.5% under
the trapezoidal ones, so those two rows are not the sign-off's figures.

====================  ======================  =================================  ================  ==========
Corner                ``tot_gain_error_pct``  ``tot_gain_error_own_baseline``    ``pair_change``   CPU time
====================  ======================  =================================  ================  ==========
tt (gear 2)           5.744%                  1.498%                             1.436%            962 s
ss_hot                4.100%                  3.097%                             1.893%            1012 s
ss_cold               3.296%                  5.983%                             1.555%            1133 s
ff_cold               5.749%                  1.173%                             1.100%            988 s
ff_hot_low (gear 2)   4.603%                  2.358%                             1.474%            846 s
ff_hot_high           4.974%                  3.333%                             1.435%            942 s
====================  ======================  =================================  ================  ==========

``model_agreement`` (at most 5%) is met at ss_hot, ss_cold and ff_hot_high and in the stand-in at
ff_hot_low, and missed at ff_cold and in the stand-in at tt. At ff_hot_low the channel's fine
baseline at the first hit is 10.0 mV above VBL (POL 0) and 9.5 mV below it (POL 1). On its own
baseline the model misses at ss_cold only. Both figures compare the model with a channel whose
baseline is still moving, which is the remaining item behind them. The CPU time is the sum over
the bench's ngspice runs (``cpu_s``), taken while other runs shared the machine.

Before the block runs of the OTA, the holder and gm1 were added and the lag was read from the step
charge (commit 14c055a), the same command gave 2.081% at tt, 3.756% at ss_hot, 4.568% at ss_cold
and 1.342% at ff_cold. The ss_cold run then read a coarse Cf,tot of 464 fF (744 fF now), and the
model's fine widths at 10% were 7 to 9 ns short at ss_hot and ff_cold. Note that the model runs
store a point at least every 0.2 ns, so their widths carry under 0.2 ns of rounding.

Planted fault: I_d tail device with half its fingers
----------------------------------------------------

The fault removes XTB0, the second tail unit of slice 0, from ``design/tot_stage.spice``. It ran
at tt on a copy of the project at commit 88d807e with ``signoff sim signoff/baltot.toml model
--corner tt -j 1`` (schematic channel, extracted CSA core). Its gain runs passed (G 19.86 and 20.06,
as without the fault), and then the RANGE 0 ToT run stopped in ngspice. Its transient operating
point failed with 'timestep too small', trouble with node xbias.ng, both before the transient and
before the AC run. The same deck ran without the fault at every corner, and the RANGE 0 deck without
the holder and the AC run went through with the fault, so the stop is listed here and not worked
around. The figures below come from the remaining runs of that copy, made one by one with the bench's
own decks: both ToT runs without the holder, and the channel runs of POL 0.

===================  ==============  =========================
Figure (tt, POL 0)   Without fault   With fault
===================  ==============  =========================
I_d, coarse          2.952 uA        2.584 uA
I_d, fine            0.738 uA        0.370 uA
knee, coarse         104 mV          154 mV
knee, fine           104 mV          at the fit's 400 mV limit
transistors, coarse  5.817 ns/fC     6.823 ns/fC
transistors, fine    25.68 ns/fC     51.22 ns/fC
model, coarse        5.859 ns/fC     6.757 ns/fC
model, fine          26.22 ns/fC     55.81 ns/fC
fine full-scale      281 ns          532 ns
width, transistors
===================  ==============  =========================

The fine I_d halves, and both ToT gains move with it, the transistors' by 99.5% and the model's by
113%, so the fault moves the model's figure. Its fine full-scale width of 532 ns misses
``width_fs`` (400 ns). In coarse the other three slices carry on and I_d falls by 12.5%. The model's
fault runs used the OTA and holder parameters of the run without the fault. The faulted fine pair
is no longer a tanh around VBL, so its knee fit ran to the end of its range, and the bench now fails
a ToT run whose knee fit ends there.
