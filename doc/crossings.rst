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

The function bench ran once at each crossing on commit e94c97b (``signoff sim crossings/baltot.toml
function --corner <crossing>``, schematic channel with the schematic CSA core, since this
configuration gives the core no layout key; run folders
``build/cross/baltot_function_<crossing>``):

===============  =================================================================
Crossing         Result
===============  =================================================================
sf               3 pulses in all four settings
fs               3 pulses in three runs; POL 1 coarse stops in ngspice at 65.2 us, and gives 3
                 pulses with backward Euler
tt, wcs          3 pulses in all four settings
tt, bcs          3 pulses in all four settings
===============  =================================================================

ff_hot_low was a crossing in that run too and gave 3 pulses in all four settings; it is a sign-off
corner now. No block stopped working or missed the row at a crossing where its run completed. The run that
stops in ngspice is one of the simulator stops described in the failure notes. It stands in
``signoff/pending`` as a 'tool:' row, and the same run with backward Euler stands in for it:
``make standin-crossings`` runs it from ``crossings/standin.toml``, which differs from
``crossings/baltot.toml`` only in its integration method. On commit aa5335b it gave 3 pulses
(run folder ``build/standin/cross_fs``). On commit 8fd6812, before the holder and ToT stage changes
and the bounded time step, both coarse runs at sf and the POL 0 fine run at fs had stopped instead.
