Bench run times
===============

Every run is one ngspice process on one thread. The last CI run (``.ci/run`` on a fresh clone of
commit 4c81ff8, 8 cores) took 49 min 31 s in all. The spec check of ``signoff/baltot.toml`` took
2700 s, its planted fault 128 s and the spec check of ``signoff/csa_core.toml`` 130 s. That is over
the 40 minutes that CI aims at. Most of the rise over the previous CI run (35 min) comes from the
5 and 10 ns step bounds of the function, modes, startup and power benches.

The per-run times of that CI run were lost when its fault check was run again in the same clone,
so the table below comes from two other runs, taken from the times at which signoff wrote each
run's deck and its log. Most rows are from ``signoff run signoff/baltot.toml`` on commit bc2a7dc.
The function, modes, startup and power rows are from the ``signoff sim`` runs of those benches after
the step bounds (commit e94c97b), with eight runs at a time on the 8 cores.

==================  ====  ================  ===============  ==================
bench               runs  mean per run (s)  longest run (s)  all runs (CPU min)
==================  ====  ================  ===============  ==================
baseline              16             117.1            176.7                31.2
blh_loop               8              61.4             66.4                 8.2
csa_loop               8              63.0             69.0                 8.4
fullscale             16              48.3             63.0                12.9
function              16             129.9            141.8                34.7
linearity             32              94.3            106.3                50.3
matching              60              41.2             54.9                41.2
modes                 12             101.7            141.2                20.3
noise                 20              92.6            100.9                30.9
power                  4              40.9             50.7                 2.7
pz                     8             113.8            121.8                15.2
ripple                 2              44.0             47.7                 1.5
startup               12             111.6            119.5                22.3
tot_loop               8              91.8             95.9                12.2
==================  ====  ================  ===============  ==================

The modes and startup rows hold the twelve runs at tt, ss_hot and ss_cold (modes) and tt, ss_hot
and ff_cold (startup). Every small-signal operating point is a 30 us transient (60 us in the pz
bench), which is most of the time of the noise, loop, pz and baseline runs.
