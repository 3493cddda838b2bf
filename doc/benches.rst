Bench run times
===============

Every run is one ngspice process on one thread. The CI run of commit b143df7 (``.ci/run`` on a
fresh clone with an empty HOME, 8 cores) took 69 min: 61 min for the channel's spec check over the
six sign-off corners, 3 min for its two planted faults, and the csa_core check beside them. The sum
of the spec check's run times was 485 CPU minutes, which at 8 cores is the 61 minutes it took: the
queue stays full, so only fewer or shorter runs can shorten it. The CI runs of the two commits
before it were stopped at CI's limit of 7200 s; their spec checks took 840 and 931 CPU minutes
(doc/failures.rst, "CI over its time limit").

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
baseline     24               8.3             10.0                 3.3
blh_loop     12               5.0              6.4                 1.0
csa_loop     12               4.3              5.8                 0.9
fullscale    24              20.3             25.3                 8.1
function     24             268.4            400.2               107.4
linearity    48             104.5            143.0                83.6
matching     60               8.0             10.5                 8.0
model         6             843.5           1002.3                84.3
modes        24             119.3            137.8                47.7
noise        28              36.3             47.1                17.0
power         4              58.3             61.8                 3.9
pz           12             218.9            247.7                43.8
ripple        2              85.7             98.4                 2.9
startup      24             180.4            208.2                72.2
tot_loop     12               4.3              5.8                 0.9
=========  ====  ================  ===============  ==================
all         316                                                  484.8
=========  ====  ================  ===============  ==================

In the run of the 95ad22f commit before (its local CI run, 840 CPU minutes), the noise bench took
88 CPU minutes, the modes bench 84, the baseline bench 76, the matching bench 74, the three loop
benches 73 and the fullscale bench 34.
