Records
=======

The records are long runs that describe the channel beyond the sign-off rows: the ToT transfer at
50 charges, a small hit after a large one, Poisson hit trains, the ENC against the strip
capacitance and the recovery after a 10 times full-scale hit. They are too long for CI, so they are
make targets, all at the typical corner (tt, 1.2 V, 27 °C). ``make records`` runs every record, and
``make record-linearity``, ``record-pair``, ``record-train``, ``record-enc`` and
``record-overload`` run one each. The tables and a ``summary.txt`` of each record go to
``build/records/<record>/``. The plots in this page are committed, and ``tools/records.py`` draws
each of them with the command that made it in its corner.

Most records run the Verilog-A model (``model/baltot.va``, doc/model.rst), because one model run
takes under a second where a transistor run takes one to two minutes. Where a record needs the
transistors (the ENC, and one check each of the pulse pair and the overload), it runs the
schematic channel with the extracted CSA core through ``records/baltot.toml``, a configuration
outside ``signoff/`` that holds only the tt corner and the three benches that the records use. CI
does not run it.

=============  ======================================  ===================  =====================================
Record         What is run                             Source               Result at tt
=============  ======================================  ===================  =====================================
linearity      50 charges from 2% to 100% of full      model                INL 1.3 to 2.3% at 5 and 10 ns,
               scale, each range and polarity                               2.6 to 5.6% at 25 ns
pair           4 fC at 0.5 to 5 us after 38 fC,        model; transistors   1.93% at 1 us (model), 2.73%
               coarse, both polarities                 at 1 and 3 us        (transistors)
train          2000 Poisson hits at 100 kHz, 300 kHz   model                1.4 to 17% of the hits lost,
               and 1 MHz, 10 to 100% of full scale                          median width -1 to -15%
enc            Cdet from 1 to 30 pF, .noise            transistors          30 to 33 e/pF, 1165 to 1374 e
                                                                            at 25 pF; one run stopped
overload       380 fC (95 fC fine), then small hits    model; transistors   model back within 5% after 30 us
               at 1 to 100 us                          coarse POL 0         (coarse); transistors blind 70 us
=============  ======================================  ===================  =====================================

Model parameters
----------------

Every model record reads the parameters of one run of the model bench at tt::

    signoff sim signoff/baltot.toml model --corner tt -j 1 --out build/records/params

which writes ``build/records/params/spec/model/tt/model_parameters.txt`` (one card for each POL
and RANGE setting). ``make records`` makes that file when it is missing or older than the model or
its bench, and a record stops when the file is missing, garbled, lacks a setting or comes from
another corner. The run behind this page is on commit 14c055a, the same extraction as in
doc/model.rst (G = 19.86 to 20.06, I_d = 2.952 and 0.738 uA, knee 103 and 104 mV). The model
bench printed ``model_agreement`` 2.08% and ``pulse_pair`` 2.97% in that run.

The model runs of the records store a point at least every 0.2 ns. The widths then lie within
0.1 ns of a run at 0.05 ns, where the model bench's 1 ns step gives up to 1 ns of rounding. That is
why the pulse-pair record below gives 1.93% where the model bench prints 2.97%.

Full linearity
--------------

``make record-linearity`` runs one hit a run at 50 charges, 2% to 100% of full scale in steps of
2%, for each range and polarity and at collection times of 5, 10 and 25 ns. The INL is the
largest deviation from a least-squares line through the widths from 10% to 100% of full scale, in
% of the full-scale width, as the linearity bench takes it (``inl_percent`` in tools/measure.py).

=============  ==============  ==============  ==============  =====================
Range, POL     INL at 5 ns     INL at 10 ns    INL at 25 ns    Gain at 10 ns (ns/fC)
=============  ==============  ==============  ==============  =====================
coarse, 0      2.18%           2.28%           3.08%           5.722
coarse, 1      2.01%           2.14%           2.59%           5.868
fine, 0        1.53%           2.17%           5.61%           25.50
fine, 1        1.26%           1.61%           4.82%           25.46
=============  ==============  ==============  ==============  =====================

The full-scale widths are 300 to 304 ns coarse and 279 to 283 ns fine. The smallest charge that
gives a pulse at 10 ns is 4% of full scale in the coarse range (1.5 fC) and 8% in the fine range
(0.76 fC).

.. image:: records_linearity.png

The widths rise steeply below about 15% of full scale, where the pair is not yet saturated, and
bend up again towards full scale in the coarse range. The straight line through 10% to 100%
therefore leaves deviations of either sign at 10%, near 20%, near 50% and at full scale. The
largest one is at full scale in the coarse range and at 10% in the fine range. At 25 ns the
model's fine range misses the 3% of the ``tot_inl`` row (5.61% and 4.82%, at 10% of full scale,
where the 10% hit comes out short) and its coarse range reaches 3.08% at POL 0. The sign-off
linearity bench on the transistors (ten charges) gave 0.57 to 3.17% over every corner and both
collection times, so the model overstates the nonlinearity of slow, small hits. Its ToT gain is within 2.1% of the transistors' (doc/model.rst),
so this is the shape of the small-signal response, not the gain.

Pulse pair
----------

``make record-pair`` puts a 4 fC hit 0.5 to 5 us after a full-scale coarse hit (38 fC), one pair a
run, and compares its width with the same 4 fC hit alone. Both polarities run on the model. The
stretch row ``pulse_pair`` of the specification is the value at 1 us, and its limit is 5%.

==========  ============  ============  =================
Spacing     POL 0 model   POL 1 model   POL 0 transistors
==========  ============  ============  =================
0.5 us      -3.73%        -3.46%
0.75 us     -2.65%        -2.48%
1 us        -1.93%        -1.85%        -2.73%
1.5 us      -1.18%        -1.17%
2 us        -0.89%        -0.85%
3 us        -0.69%        -0.69%        -2.28%
4 us        -0.65%        -0.66%
5 us        -0.64%        -0.65%
==========  ============  ============  =================

The record also holds 1.25, 2.5, 3.5 and 4.5 us. The 4 fC hit alone is 98.7 ns (POL 0) and
96.5 ns (POL 1) wide on the model and 101.2 ns on the transistors. The stretch row is met on the
model at 1.93% (worst polarity), and the transistors give 2.73% at the same spacing.

.. image:: records_pair.png

The transistor run is the bench ``pair`` of ``records/baltot.toml`` (``records/pair.spice``): the
channel at tt, POL 0, coarse, with a 4 fC hit alone, then the two pairs at 1 us and 3 us in one
transient. The transistors shorten the 4 fC hit more than the model at both spacings, by 0.80
points at 1 us and 1.59 points at 3 us, and their shortening stays at -2.3% at 3 us where the
model's has fallen to -0.7%. The model's residual of
-0.65% from 3 to 5 us comes from its baseline holder: with the holder's tail set to 1 fA the same
model gives -1.25% at 1 us and 0.0% at 3 and 5 us.

Hit train
---------

``make record-train`` drives the model with Poisson trains at mean rates of 100 kHz, 300 kHz and
1 MHz, 2000 hits each, from one fixed seed (numpy's default generator, seed 1). The charges are
uniform from 10% to 100% of full scale, and the same train is used at every rate, only scaled in
time. Both ranges run at POL 0 with tauc = 10 ns. A train of 200 hits at 10 kHz runs first as a
control of the method.

Each hit is given the first pulse that rises within a window after it, twice the longest delay of
a single hit (58 ns coarse, 82 ns fine). A hit is lost when it gets no pulse of its own: its charge
went into the pulse of the hit before it (merged), or nothing rose (none). The width error of each
hit that got a pulse is taken against the width of the same charge alone, interpolated in 46
single-hit runs from 10% to 100% of full scale that run with the train's own solver settings.

A train of 2000 hit sources cannot run at the 0.2 ns step of the other records, so the trains run
at a 10 ns maximum step with tight tolerances (trtol 0.1, reltol 1e-6), which find the
comparator's edges on their own. On 200 hits at 1 MHz these widths lie within 0.13 ns rms (0.9 ns
at most) of a run at 0.1 ns. The control train gives no lost hit and a median error of -0.16%
(coarse) and -0.06% (fine), which is the floor of the method.

=======  =======  ==========  ============  ================  ===========================
Range    Rate     Hits lost   Median width  Within 5% of      Run time (one ngspice run)
                              error         alone
=======  =======  ==========  ============  ================  ===========================
coarse   100 kHz  1.65%       -1.9%         97.6%             447 s
coarse   300 kHz  5.75%       -5.3%         35.1%             272 s
coarse   1 MHz    17.3%       -14.7%        2.4%              194 s
fine     100 kHz  1.40%       -1.2%         98.0%             465 s
fine     300 kHz  5.00%       -3.6%         77.3%             275 s
fine     1 MHz    16.2%       -11.3%        1.0%              202 s
=======  =======  ==========  ============  ================  ===========================

Every lost hit was merged into the pulse before it, and no pulse rose without a hit. The lost
fraction lies a little below the chance that a Poisson train puts a hit within the 220 ns or so
that a pulse of this charge spread lasts with its delay (2.2%, 6.4% and 20% at the three rates). The widths of the hits that do get a pulse are shorter as the rate rises, by a
median of 5% at 300 kHz in the coarse range and 15% at 1 MHz. That shortening comes from the
model's baseline holder, which sees the pulses as a shift of TOTOUT above VBL and pulls the
baseline down: with the holder's tail set to 1 fA, 300 hits of the same train at 300 kHz give a
median error of -0.02% against -4.9% with the extracted holder, and 6% of the hits beyond 5%
(pile-up alone) against 53%. The transistor channel has not been run with a train, so its
shortening at these rates is not known.

.. image:: records_train.png

ENC against Cdet
----------------

``make record-enc`` runs the sign-off noise deck (``benches/noise.spice``) through the bench
``noise`` of ``records/baltot.toml`` at eight strip capacitances, with cdet given by ``--at``, one
POL and RANGE setting at a time and two ngspice runs at once::

    signoff sim records/baltot.toml noise --corner tt --at polarity=0 --at range=0 \
        --at cdet=1e-12,2e-12,5e-12,10e-12,15e-12,20e-12,25e-12,30e-12 -j 2 --out build/records/enc/pol0_range0

The leakage stays at 20 nA and the post is the sign-off one (``tools/measure.py enc``), so each
figure is the noise at TOTOUT integrated from .noise over the linear peak response to 1 fC (an
estimate from .noise, transistors: schematic channel with the extracted CSA core). Each run takes
about 95 s, most of it in the two 30 us transient operating points.

=========  ===========  ===========  ===========  ===========
Cdet       POL 0        POL 0        POL 1        POL 1
           coarse (e-)  fine (e-)    coarse (e-)  fine (e-)
=========  ===========  ===========  ===========  ===========
1 pF       578          482          550          stopped
2 pF       606          506          579          473
5 pF       700          586          672          555
10 pF      864          734          837          706
15 pF      1033         888          1005         860
20 pF      1203         1042         1174         1013
25 pF      1374         1196         1345         1165
30 pF      1545         1350         1515         1316
slope      33.4 e/pF    30.1 e/pF    33.4 e/pF    30.3 e/pF
=========  ===========  ===========  ===========  ===========

.. image:: records_enc.png

The ENC grows linearly with Cdet at 30 to 33 e/pF. At 25 pF it is 1165 to 1374 e, within the
1800 e of the stretch row ``enc_25pf``, and at 10 pF it is 706 to 864 e against the 1000 e of the
binding row. The coarse range lies 96 e (1 pF) to 195 e (30 pF) above the fine range. The
threshold in sigmas falls as the noise grows: coarse 6.7 to 5.4 from 1 to 30 pF, fine 4.0 to 2.9,
so the fine range misses 5 sigma at every Cdet, as ``threshold_sigma`` does at 10 pF (doc/noise.rst).

The POL 1 fine run at 1 pF gives no figure. Its 30 us transient operating point stops with
'timestep too small' in both the noise and the AC analysis ("trouble with node vbl", the first
node of ngspice's list), and the record lists it as stopped. The other 31 runs finished.

Overload
--------

``make record-overload`` gives the model a 10 times full-scale hit (380 fC coarse, 95 fC fine)
and then one small hit (4 fC coarse, 1 fC fine) at 1 to 100 us after it, one pair a run, for each
range and polarity. A recovery time is the first spacing from which every small hit is within 5%
of its width alone. The transistor run is the bench ``overload`` of ``records/baltot.toml``
(``records/overload.spice``): the channel at tt, POL 0, coarse, with a 4 fC hit alone, then 380 fC
and 4 fC hits at 2, 5, 10, 20, 40, 60, 80 and 100 us after it in one transient of 127 us (about
5 CPU minutes). The model runs the same sequence as well.

=============  ==============  ===============  ================================================
Case           Overload pulse  Within 5% from   Small hit at 5, 20, 40 and 100 us
=============  ==============  ===============  ================================================
model, coarse  2.60 us         30 us            -6.2%, -5.6%, -4.8%, -3.0% (POL 0)
model, fine    2.55 us         60 us            -20.6%, -12.4%, -6.2%, -1.0% (POL 0)
transistors,   70.3 us         not by 100 us    swallowed up to 60 us; +57.6% at 80 us,
coarse POL 0                                    +33.7% at 100 us
=============  ==============  ===============  ================================================

POL 1 gives the same on the model within 2 points.

.. image:: records_overload.png

The transistor channel is blind for 70 us after a 10 times full-scale coarse hit. CSAOUT sits near
0.06 V for about 1.5 us while IN takes the charge, and is back at its level about 5 us after the
hit. TOTOUT returns from its clip but then stays above VTH: it is 22.9 mV above VBL at 5 us,
14.0 mV at 40 us and 11.4 mV at 60 us, against a threshold of 11 mV, so OUT stays high until
95.4 us (70.3 us after the hit) and swallows the small hits up to 60 us. After that TOTOUT is still
9.3 mV (80 us) and 7.6 mV (100 us) above VBL, so the small hits come out 58% and 34% too long.
While the CSA is out of range the holder's integrators are cut from VI and VI is tied to its preset
level (doc/baseline_holder.rst), so after the overload the holder has to take up the leakage
compensation again through its slow integrator. The slow return of TOTOUT fits that, but the
cause has not been traced on this run.

The model does the opposite. Its TOTOUT clips, the pair removes the excess charge from C_in in
2.6 us, and the small hits come out short, because the model's baseline holder integrates all the
while TOTOUT is clipped and pulls the baseline down. With the holder's tail set to 1 fA the small
hits are within 0.01% of their width alone at 5 and 20 us in both ranges. The model's CSA has no
output limit and its holder no hold during clipping, so the model cannot stand in for the
transistors after an overload.

Model and transistors
---------------------

The records show four places where the model and the transistors differ at tt:

- Overload: the transistors are blind for 70 us after 380 fC, the model for 2.6 us. The model's
  small hits then come out 6% (coarse) to 21% (fine) short, the transistors' 34 to 58% long.
- Baseline holder: the model's holder integrates while TOTOUT is clipped or above VBL in a pulse,
  and sets the model's pulse-pair residual (-0.65% from 3 us on), its overload shortening and its
  rate shortening. The transistors' pulse pair recovers more slowly (-2.3% at 3 us against -0.7%).
- Linearity at 25 ns: the model's fine INL is 4.8 to 5.6% where the transistors stay at or below
  3.17% at every corner.
- The model bench's ``pair_change_pct`` (2.97%) carries the rounding of its 1 ns step; at 0.2 ns
  the model gives 1.93%.

Running the records
-------------------

``make records`` needs the extracted CSA core (``make layout``) and ``make model``. The model bench
run takes about 8.5 CPU minutes, the linearity record about 2.5 minutes, the pulse pair and
overload records under a minute of model runs each, and the trains about 45 minutes in all. The
transistor runs are kept once they are made (``build/records/pair_tr``, ``overload_tr`` and
``enc``), so delete their folders to run them again. ``tools/records.py <record> --reuse`` reads
a model run again when its deck is unchanged, which redoes a record's analysis without its
simulations. ``make record-enc`` exits with an error while a Cdet value gives no figure, after it
has written the table and the plot.

The figures on this page come from ``make record-linearity``, ``record-pair``, ``record-train``,
``record-enc`` and ``record-overload`` at tt with the model parameters of the run above. The ENC
runs are the ``signoff sim`` commands of ``make record-enc``, run with ``-j 1``. The trains'
simulations ran with the records code of commit 3683a75 and were analysed again with the code of
the commit that added this page (``--reuse``), which changed the lost-hit rule and added the median.
