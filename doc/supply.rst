Supply rejection
================

The ToT stage's input reference VREF is an nMOS diode fed from the OTA bias, and the current
buffer's reference reaches PZOUT through a 250 kHz filter, so neither virtual ground follows VDD any
more. What is left reaches TOTOUT mostly through the pMOS current sources on TOTIN (pair tails,
holder source and buffer), whose currents move with VDD.

.. image:: psrr.png

The plot shows the gain from a small signal on VDD to TOTOUT at tt, POL 0, from the ``psrr`` bench
(AC analysis after a 30 us transient operating point), on the schematic channel with the extracted
CSA core, commit 35f0129 (``make psrr-plot``). At 1 MHz it is -17.9 dB in coarse and -5.3 dB in
fine. The coarse range peaks at -3.6 dB near 11 MHz and the fine range at +12.5 dB near 7 MHz, which
stands on the pending list against the plan's -20 dB up to 30 MHz.

The ``ripple`` row holds the case that matters for the threshold: 10 mV peak at 1 MHz on VDD in the
fine range gives exactly the two expected pulses in both polarities at tt. The plot is a generated
file. ``make psrr-plot`` runs the bench for both ranges and redraws it with ``tools/plot_psrr.py``.
