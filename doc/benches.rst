Bench run times
===============

Every run is one ngspice process on one thread. The last whole sign-off (``signoff run
signoff/baltot.toml`` on the files of commit 3db76e6, 8 cores, with four stand-in runs and one
record beside its planted faults) took 126 min: 117 min for the spec check over the six sign-off
corners and 9 min for its two planted faults. The sum of the spec check's run times was 931 CPU
minutes, which at 8 cores is the 117 minutes it took: the queue stays full, so only fewer or
shorter runs can shorten it. The CI run of the commit after it was stopped at CI's limit of
7200 s (doc/failures.rst, "CI over its time limit").

Since then the ``linearity`` bench takes its operating point in 10 ns steps and steps up to 200 ns
after it, and all its runs complete, so CI has no stand-in runs left; the noise bench's AC run has
a quarter of its points; and the csa_core check runs beside the channel's. The table below is
still that of the 3db76e6 run. In ``build/exp/r18`` a linearity run with the present steps took
108 s at ss_cold and 131 s at tt with 8 runs sharing the machine, against 280 s in the table, which
would take about 130 of its 224 CPU minutes off. No whole sign-off of the present files was timed
here; the CI run of this commit is the first. Steps that would shorten the other benches stopped
runs in ngspice and were not kept (doc/failures.rst).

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
the time of the noise, loop, pz and baseline runs. In the run of the table, the linearity runs
took a 30 us transient operating point in 5 ns steps and 300 us of transient bounded at 20 ns.
