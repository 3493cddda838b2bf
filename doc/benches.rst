Bench run times
===============

Every run is one ngspice process on one thread. The times below are the wall time of each run in
the CI run (``.ci/run``) on a fresh clone of commit 0837af5, on 8 cores, taken from the times at
which signoff wrote each run's deck and its log. That CI run took 35 min 15 s in all (269 CPU
minutes), of which the spec check of ``signoff/baltot.toml`` took 1929 s and its planted fault 71 s.
Every small-signal operating point is a 30 us transient (60 us in the pz bench), which is most of
the time of the noise, loop, pz and baseline runs.

==================  ====  ================  ===============  ==================
bench               runs  mean per run (s)  longest run (s)  all runs (CPU min)
==================  ====  ================  ===============  ==================
baseline              16             110.6            126.5                29.5
blh_loop               8              54.8             59.8                 7.3
csa_loop               8              51.0             58.6                 6.8
fullscale             16              44.9             54.8                12.0
function              20              67.8             88.4                22.6
linearity             32              86.5            102.5                46.1
matching              60              40.4             58.8                40.4
modes                 16              64.0             81.0                17.1
noise                 20              88.7            166.0                29.6
power                  4              20.0             22.2                 1.3
pz                     8             104.2            110.2                13.9
ripple                 2              44.4             49.1                 1.5
startup               16              52.3             58.0                13.9
tot_loop               8              70.8            101.6                 9.4
pz (csa_core)          8             100.5            104.3                13.4
==================  ====  ================  ===============  ==================

The function runs include the four runs of the planted POL-select fault.
