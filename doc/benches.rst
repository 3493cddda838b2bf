Bench run times
===============

Every run is one ngspice process on one thread. The times below are the wall time of each run in
the per-bench runs on commit 8fd6812 (8 cores, two benches at a time with four runs each), taken
from the times at which signoff wrote each run's deck and its log. They include the crossings
(20 function runs) and the noise bench at 25 pF at all four corners, which CI does not run, so CI
runs about 240 CPU minutes of channel benches, plus the planted faults and the CSA core's own rows.
Every small-signal operating point is a 30 us transient (60 us in the pz bench), which is most of
the time of the noise, loop, pz and baseline runs.

=========  ====  ================  ===============  ==================
bench      runs  mean per run (s)  longest run (s)  all runs (CPU min)
=========  ====  ================  ===============  ==================
baseline     16             113.3            124.3                30.2
blh_loop      8              50.9             55.4                 6.8
csa_loop      8              52.1             55.9                 6.9
fullscale    16              45.4             53.7                12.1
function     36              60.5             88.7                36.3
linearity    32              97.1            109.0                51.8
matching     60              45.1             63.2                45.1
modes        16              58.6             73.5                15.6
noise        32              92.7            178.2                49.4
power         4              20.3             22.5                 1.4
psrr          2              25.5             26.3                 0.8
pz            8             100.2            102.5                13.4
ripple        2              39.9             40.6                 1.3
startup      16              51.0             59.1                13.6
tot_loop      8              68.2            101.2                 9.1
=========  ====  ================  ===============  ==================
