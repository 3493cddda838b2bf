Supply rejection
================

The ToT stage's input reference VREF is an nMOS diode fed from the OTA bias, and the current
buffer's reference reaches PZOUT through a 250 kHz filter, so neither virtual ground follows VDD any
more. What is left reaches TOTOUT mostly through the pMOS current sources on TOTIN (pair tails,
holder source and buffer), whose currents move with VDD.

.. image:: psrr.png

The plot shows the gain from a small signal on VDD to TOTOUT at tt, POL 0, from the ``psrr`` bench
(AC analysis after a 30 us transient operating point), on the schematic channel with the extracted
CSA core, commit 8fd6812. At 1 MHz it is -16.1 dB in coarse and -3.9 dB in fine. The fine range
peaks at about +8 dB near 8 MHz.

The ``ripple`` row holds the case that matters for the threshold: 10 mV peak at 1 MHz on VDD in the
fine range gives exactly the two expected pulses in both polarities at tt. The plot is a generated
file. ``make psrr-plot`` runs the bench for both ranges and redraws it with ``tools/plot_psrr.py``.
