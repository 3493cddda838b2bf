ToT transfer sweep
==================

Before the ToT stage was sized we ran the first-order model of the chain in
``tools/tot_sweep.py``: one pole for the CSA (22 ns), one for the current buffer (5 ns), G = 20,
an integrator whose Krummenacher pair returns I_d tanh(V/2nUT), and clipping at 0.6 V with the excess
charge parked on C_in. The threshold is set at 5 sigma of the comparator-input noise for an ENC of
700 e. Both ranges use the same tau_K, because one fine slice has a quarter of Cf,tot and a quarter
of I_d. The figures below come from the model, not from transistors, and are printed by
``make sweep``.

=======  ==========  ==============  ============  =============  ======================
range    tau_K (ns)  threshold (mV)  INL 5 ns (%)  INL 25 ns (%)  full-scale width (ns)
=======  ==========  ==============  ============  =============  ======================
coarse   10          7.4             3.30          3.49           351
coarse   20          5.8             2.29          2.57           373
coarse   30          4.8             1.18          1.99           399
fine     10          29.4            0.64          2.15           333
fine     20          23.1            1.02          2.70           342
fine     30          19.2            1.46          3.72           353
=======  ==========  ==============  ============  =============  ======================

We picked tau_K = 20 ns. At 10 ns the coarse range misses 3%, and at 30 ns the fine range misses it
at 25 ns collection time while the coarse full-scale width comes close to 400 ns. The model puts
about 40 ns of constant width on top of G Q / I_d, so the full-scale width at 2.3 uA is nearer 370
ns than the 330 ns that G Q / I_d alone gives. The transistor benches decide the final I_d.

The thresholds used in the benches are 11 mV in the coarse range and 28 mV in the fine range above
VBL. The noise bench checks them against 5 sigma of the simulated noise (row ``threshold_sigma``),
and the noise budget page gives their margins to the 10% points.
