Bench run times
===============

Every run is one ngspice process on one thread. The last whole sign-off (``signoff run
signoff/baltot.toml`` on the files of commit 3db76e6, 8 cores, with four stand-in runs and one
record beside its planted faults) took 126 min: 117 min for the spec check over the six sign-off
corners and 9 min for its two planted faults. That is far over the 30 minutes that CI aims at. The
sum of the spec check's run times is 931 CPU minutes, which at 8 cores is the 117 minutes it took:
the queue stays full, so only fewer or shorter runs can shorten it. The two fast and hot corners add
half again to every row that runs at each corner, and the settled ``linearity`` bench, whose hits
come 300 us after power-up, takes 224 of those minutes. The csa_core check and the backward-Euler
stand-ins were not part of that run. A CI run adds them, the stand-ins beside the spec check.

The table is made by ``python3 tools/bench_times.py build/signoff/baltot/spec`` after that run.
Each time runs from the command file that signoff writes when it starts a run to the run's last
log, so a run's time includes its share of a machine that 8 runs share.

=========  ====  ================  ===============  ==================
bench      runs  mean per run (s)  longest run (s)  all runs (CPU min)
=========  ====  ================  ===============  ==================
baseline     24             212.9            272.8                85.2
blh_loop     12             100.1            113.2                20.0
csa_loop     12             100.0            110.7                20.0
fullscale    24              92.5            115.2                37.0
function     24             224.5            276.1                89.8
linearity    48             280.1            345.8               224.0
matching     60              79.7            112.0                79.7
model         6             704.0            752.6                70.4
modes        24             172.2            199.3                68.9
noise        28             199.3            254.0                93.0
power         4              65.1             82.4                 4.3
pz           12             189.5            206.5                37.9
ripple        2              70.2             74.3                 2.3
startup      24             171.3            181.7                68.5
tot_loop     12             149.1            160.3                29.8
=========  ====  ================  ===============  ==================
all         316                                                  930.9
=========  ====  ================  ===============  ==================

Every small-signal operating point is a 30 us transient (60 us in the pz bench), which is most of
the time of the noise, loop, pz and baseline runs. The linearity runs take a 30 us transient
operating point and 300 us of transient, bounded at 20 ns steps.
