Bench run times
===============

Every run is one ngspice process on one thread. The times below are the wall time of each run in
the whole ``make check`` on commit e0217b7 (8 cores, the runs of all benches sharing them, and for
the first minutes two more ngspice runs of a design helper beside them), taken from the times at
which signoff wrote each run's deck and its log. The spec check of ``signoff/baltot.toml`` took
2370 s there, and the whole ``make check`` with the CSA core's configuration took about 43 minutes,
above the 40-minute aim. Every small-signal operating point is now a 30 us transient, which is most of the
time of the noise, loop and baseline runs.

=========  ====  ================  ===============  ==================
bench      runs  mean per run (s)  longest run (s)  all runs (CPU min)
=========  ====  ================  ===============  ==================
baseline     16             165.4            224.3                44.1
blh_loop      8              71.8             90.4                 9.6
csa_loop      8              88.0            136.2                11.7
fullscale    16              53.9             62.7                14.4
function     16              76.4             89.0                20.4
linearity    32              96.7            111.7                51.6
matching     60              53.1             72.1                53.1
modes        16              70.7             88.3                18.9
noise        20             103.5            256.9                34.5
power         4              25.2             27.9                 1.7
pz            8             100.2            104.8                13.4
ripple        2              42.5             44.7                 1.4
startup      16              61.8             82.6                16.5
tot_loop      8             113.7            248.5                15.2
=========  ====  ================  ===============  ==================
