Crossings
=========

The sign-off corners are tt, ss_hot, ss_cold and ff_cold. The specification's ranges allow further
crossings, and each of them gets the function bench once before the corners count as closed:

============  =======  ======  ======  =============
Crossing      process  VDD     temp    passives
============  =======  ======  ======  =============
ff_hot_low    ff       1.14 V  85 C    bcs
sf            sf       1.2 V   27 C    typical
fs            fs       1.2 V   27 C    typical
tt, wcs       tt       1.2 V   27 C    res and cap wcs
tt, bcs       tt       1.2 V   27 C    res and cap bcs
============  =======  ======  ======  =============

``crossings/baltot.toml`` holds these corners with the function bench and its row, outside
``signoff/``, so CI does not run it. One crossing is run with, for example::

    signoff sim crossings/baltot.toml function --corner sf

Status: the configuration is written and validated, but the crossing runs were not made on the
channel as it now stands. Until they are, the corners are not closed, and the item stands in
``signoff/pending``.
