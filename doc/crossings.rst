Crossings
=========

The sign-off corners are tt, ss_hot, ss_cold and ff_cold, and ff at 85 C with bcs passives at
1.14 V (ff_hot_low) and at 1.26 V (ff_hot_high), where every row runs in CI. The specification's
ranges allow further crossings, and each of them gets the function bench once before the corners
count as closed:

============  =======  ======  ======  =============
Crossing      process  VDD     temp    passives
============  =======  ======  ======  =============
sf            sf       1.2 V   27 C    typical
fs            fs       1.2 V   27 C    typical
tt, wcs       tt       1.2 V   27 C    res and cap wcs
tt, bcs       tt       1.2 V   27 C    res and cap bcs
============  =======  ======  ======  =============

``crossings/baltot.toml`` holds these corners with the function bench and its row, outside
``signoff/``, so CI does not run it. One crossing is run with, for example::

    signoff sim crossings/baltot.toml function --corner sf

Results
-------

The function bench ran once at each crossing on commit 7b172fc (``signoff sim crossings/baltot.toml
function --corner <crossing> -j 2 --out build/cross21/<crossing>``, schematic channel with the
schematic CSA core, since this configuration gives the core no layout key):

===============  =================================================================
Crossing         Result
===============  =================================================================
sf               3 pulses in all four settings
fs               3 pulses in all four settings
tt, wcs          3 pulses in all four settings
tt, bcs          3 pulses in all four settings
===============  =================================================================

Every run completed, and no block stopped working or missed the row at a crossing. Stops in
ngspice move with any change of the circuit (Design failures at channel level, section "Stops
that stay with the simulator"), so each change of the circuit reruns the crossings.
