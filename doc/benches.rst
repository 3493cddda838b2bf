Bench run times
===============

Every run is one ngspice process on one thread. The sign-off run of commit 67331ac (``signoff run
signoff/baltot.toml`` on 8 cores) took 62 min: 57 min for the channel's spec check over the six
sign-off corners and 5 min for its two planted faults. The sum of the spec check's run times was
452 CPU minutes, which at 8 cores is the 57 minutes it took: the queue stays full, so only fewer or
shorter runs can shorten it. CI runs the csa_core check and the stand-ins of the stopped runs
(``make standin``) beside it. The CI runs of 8a00476 and 95ad22f were stopped at CI's limit of
7200 s; their spec checks took 840 and 931 CPU minutes (Design failures at channel level, "CI over
its time limit").

Since then the noise, loop and baseline benches take Newton operating points from the nodesets of
``benches/nodesets`` in place of 30 us transients from zero, up to four a run, and the matching,
fullscale and modes benches start their transients from that settled DC state in place of a 20 us
power-up in 5 ns steps. No run of the table fell back on the transient operating point. The
``function``, ``startup``, ``power`` and ``ripple`` benches keep their enable or supply sequence,
the ``linearity`` bench its 30 us transient and 270 us of settling, the pz chain its 60 us
transient, and the model bench its block and channel runs; those now take most of the time.

The table is made by ``python3 tools/bench_times.py build/signoff/baltot/spec`` after that run.
Each time runs from the command file that signoff writes when it starts a run to the run's last
log, so a run's time includes its share of a machine that 8 runs share.

=========  ====  ================  ===============  ==================
bench      runs  mean per run (s)  longest run (s)  all runs (CPU min)
=========  ====  ================  ===============  ==================
baseline     24               6.5              7.4                 2.6
blh_loop     12               4.0              4.3                 0.8
csa_loop     12               3.9              4.3                 0.8
fullscale    24              21.8             30.4                 8.7
function     24             193.6            245.4                77.5
linearity    48             106.0            142.1                84.8
matching     60               6.9              7.8                 6.9
model         6             814.9            920.2                81.5
modes        24             122.9            148.4                49.2
noise        28              30.4             32.4                14.2
power         4              59.3             71.1                 4.0
pz           12             234.6            253.3                46.9
ripple        2              76.1             81.4                 2.5
startup      24             177.1            191.4                70.9
tot_loop     12               3.8              3.9                 0.8
=========  ====  ================  ===============  ==================
all         316                                                  452.0
=========  ====  ================  ===============  ==================

In the run of the 95ad22f commit before (its local CI run, 840 CPU minutes), the noise bench took
88 CPU minutes, the modes bench 84, the baseline bench 76, the matching bench 74, the three loop
benches 73 and the fullscale bench 34.
