Bench run times
===============

Every run is one ngspice process on one thread. The last CI run (``.ci/run`` on a fresh clone of
commit 556e4e6 beside the shared folder, empty HOME, 8 cores) took 80 min 39 s in all and ended
green, with SIGNOFF OPEN for baltot and SIGNOFF PASS for csa_core. Its parts:

==========================================  ==========
Part                                        Wall time
==========================================  ==========
spec check of ``signoff/baltot.toml``       3809 s
its two planted faults                      617 s
``signoff/csa_core.toml``                   about 420 s
tests, layout, model and the stand-ins      beside the spec check
==========================================  ==========

That is far over the 45 minutes that CI aims at. Two other workers' simulations (up to six
ngspice processes) shared the 8 cores from 18:25 on, that is the last 10 minutes of the spec check,
the faults and the csa_core check. The spec check alone had then run for 54 minutes, so the run
is over the aim even without them. The sum of the spec check's run times is 499 CPU minutes, which
at 8 cores is the 63 minutes it took: the queue stays full, so only fewer or shorter runs can
shorten it. The model bench adds 38 of those minutes and the I_d tail fault 16 fullscale runs.
Note that a run here takes about 1.4 to 1.5 times as long as the same run alone, because 8 runs
share the machine.

The table is made by ``python3 tools/bench_times.py build/signoff/baltot/spec`` in that clone. Each
time runs from the command file that signoff writes when it starts a run to the run's last log.

=========  ====  ================  ===============  ==================
bench      runs  mean per run (s)  longest run (s)  all runs (CPU min)
=========  ====  ================  ===============  ==================
baseline     16             163.0            245.1                43.5
blh_loop      8              78.1             85.8                10.4
csa_loop      8              83.3             91.2                11.1
fullscale    16              66.1             78.9                17.6
function     16             192.2            221.9                51.3
linearity    32             144.6            186.4                77.1
matching     60              63.0             81.8                63.0
model         4             576.7            606.8                38.4
modes        16             239.9            344.9                64.0
noise        20             139.2            157.5                46.4
power         4              47.3             53.6                 3.2
pz            8             149.3            164.1                19.9
ripple        2             124.7            135.5                 4.2
startup      16             118.0            140.7                31.5
tot_loop      8             131.4            142.4                17.5
=========  ====  ================  ===============  ==================
all         234                                                  499.0
=========  ====  ================  ===============  ==================


The planted faults ran 16 fullscale runs (I_d tail, 39.4 CPU min, longest 259 s) and 4 function
runs at tt (POL select, 24.3 CPU min, longest 460 s), and the csa_core check 8 pz runs (51.1 CPU
min), all of them while the other workers ran. The three backward-Euler stand-ins took 247 s
(startup), 332 s (modes) and 552 s (baseline) beside the spec check.

Every small-signal operating point is a 30 us transient (60 us in the pz bench), which is most of
the time of the noise, loop, pz and baseline runs.
