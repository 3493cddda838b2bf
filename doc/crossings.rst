Crossings
=========

The sign-off corners are tt, ss_hot, ss_cold and ff_cold, and ff at 85 C with bcs passives at
1.14 V (ff_hot_low) and at 1.26 V (ff_hot_high), where every row runs in CI. The specification's
ranges allow further crossings. Each of them gets the function bench and the shortest bench of
each loop (``csa_loop``, ``tot_loop``, ``blh_loop``), in both polarities, before the corners count
as closed:

============  =======  ======  ======  =============
Crossing      process  VDD     temp    passives
============  =======  ======  ======  =============
sf            sf       1.2 V   27 C    typical
fs            fs       1.2 V   27 C    typical
tt, wcs       tt       1.2 V   27 C    res and cap wcs
tt, bcs       tt       1.2 V   27 C    res and cap bcs
============  =======  ======  ======  =============

``crossings/baltot.toml`` holds these corners with those four benches and their rows
(``function``, ``csa_stability``, ``tot_stability`` and ``blh_stability``, each in both
polarities), outside ``signoff/``, so CI does not run it. Like the sign-off, it runs the CSA core
extracted from its layout. The ``tot_stability`` row there keeps the case of tt with bcs
passives, where the fine range's margin was lowest. One bench is run at every crossing with, for
example::

    signoff sim crossings/baltot.toml tot_loop -j 2

Results
-------

Each bench ran once at every crossing on commit 35f0129 (``signoff sim crossings/baltot.toml
<bench> -j 2 --out build/cross27/<bench>``, schematic channel with the extracted CSA core). The
margins are the lowest and highest over both polarities, and over 1 and 10 pF for the CSA loop
and both ranges for the holder:

===============  ================  ===============  ===============  ===============  ===============
Crossing         function          csa_loop (deg)   tot_loop coarse  tot_loop fine    blh_loop (deg)
                                                    (deg)            (deg)
===============  ================  ===============  ===============  ===============  ===============
sf               3 pulses in all   98.9 to 101.3    74.85 to 74.94   79.55 to 80.17   85.4 to 88.9
fs               3 pulses in all   99.8 to 106.3    74.16 to 74.25   75.50 to 76.01   85.5 to 89.1
tt, wcs          3 pulses in all   97.9 to 102.1    77.85 to 77.93   86.28 to 86.78   86.1 to 89.2
tt, bcs          3 pulses in all   98.9 to 110.8    70.52 to 70.63   67.90 to 68.55   84.6 to 88.8
===============  ================  ===============  ===============  ===============  ===============

"3 pulses in all" is all four settings of POL and RANGE. Every run completed, and no block missed a
row at a crossing. Stops in ngspice move with any change of the circuit (Design failures at channel
level, section "Stops that stay with the simulator"), so each change of the circuit reruns the
crossings.
