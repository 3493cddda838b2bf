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
linearity      50 charges from 2% to 100% of full      model                INL 1.61 to 2.28% at 10 ns
               scale, each range and polarity
pair           4 fC at 0.5 to 5 us after 38 fC,        model; transistors   1.93% at 1 us (model), 2.73%
               coarse, both polarities                 at 1 and 3 us        (transistors)
train          2000 Poisson hits at 100 kHz, 300 kHz   model                see below
               and 1 MHz, 10 to 100% of full scale
enc            Cdet from 1 to 30 pF, .noise            transistors          see below
overload       380 fC (95 fC fine), then small hits    model; transistors   see below
               at 1 to 100 us                          coarse POL 0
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

LINEARITY_TABLE

.. image:: records_linearity.png

The widths rise steeply below about 15% of full scale, where the pair is not yet saturated, and
bend up again towards full scale in the coarse range. The straight line through 10% to 100%
therefore leaves the largest deviations at 10%, near 20% and at full scale. The sign-off
linearity bench (ten charges, transistors) gave 0.57 to 3.17% over all corners.

Pulse pair
----------

``make record-pair`` puts a 4 fC hit 0.5 to 5 us after a full-scale coarse hit (38 fC), one pair a
run, and compares its width with the same 4 fC hit alone. Both polarities run on the model. The
stretch row ``pulse_pair`` of the specification is the value at 1 us, and its limit is 5%.

PAIR_TABLE

.. image:: records_pair.png

The transistor run is the bench ``pair`` of ``records/baltot.toml`` (``records/pair.spice``): the
channel at tt, POL 0, coarse, with a 4 fC hit alone, then the two pairs at 1 us and 3 us in one
transient. The transistors shorten the 4 fC hit more than the model at both spacings, and their
shortening stays at -2.3% at 3 us where the model's has fallen to -0.7%. The model's residual of
-0.65% from 3 to 5 us comes from its baseline holder, which the 300 ns of the large pulse moves by
about 0.3 mV and which recovers with a time constant of about 110 us.

Hit train
---------

TRAIN_TEXT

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

OVERLOAD_TEXT

Model and transistors
---------------------

DIFFERENCES_TEXT
