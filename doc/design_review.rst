Design review
=============

The channel plan was reviewed before any circuit was drawn, by working concrete cases through it by
hand and with first-order models. A second set of cases came later from a reading of the plan and
the specification. Each case below failed the plan as it then stood. The fix is in the design, and
the last column names the row or bench of ``signoff/baltot.toml`` that covers it. None of the fixes
eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Fine range, 0.95 fC at a 25 ns collection time: the current into TOTIN stays below I_d, the
       pair never saturates, and with a 5-sigma threshold the INL comes out at 6 to 13%.
     - high
     - The ToT stage is four identical slices, one in fine and four in coarse, so both ranges keep
       tau_K near 20 ns. G is 20. The threshold, tau_K and width were picked by the first-order sweep
       before sizing (``tools/tot_sweep.py``, table in ``doc/tot_sweep.rst``).
     - ``tot_inl`` at 5 and 25 ns, each range and polarity, every corner; ``make sweep``
   * - Any hit: the Rx copy drove PZOUT against the Rf copy's direction, so the tail doubled instead
       of cancelling and the coarse full-scale width fell from 288 to 179 ns.
     - high
     - The Rx copy draws current out of PZOUT in the same direction as the Rf copy out of IN.
     - ``pz_tail`` (own row, at most 1% of the charge after 200 ns); ``pulse_pair`` of the model once
       it exists
   * - Enable and power-up: IN sat at a rail and crawled back through the 100 nA feedback for 65 to
       120 us, and the pulse count still passed with one lost and one spurious pulse.
     - high
     - A standby replica holds IN at M1's gate level while EN is low; after enable or power-up the
       feedback is boosted and OUT is held low for the ready delay. Pulses are matched to hits and
       every stray edge adds 10.
     - ``function`` and ``function_tt`` (EN cycle), ``startup``, every corner
   * - ENC, coarse, POL = 1, ss_hot: class-A buffer sources at 30 uA inject straight into PZOUT and
       TOTIN, giving 930 to 1080 e.
     - medium
     - Class-AB common-gate input at about 5 uA a side with degenerated mirrors, G = 20, and 150 e
       for everything after the CSA.
     - ``enc`` each polarity and range, every corner; the noise bench lists its top contributors
   * - ToT sigma at 4 fC, fine: the holder and the pair balance at their own offsets, and each mV
       moves the width by 1.7 to 3.4 ns, 4.6 to 4.8% in all.
     - medium
     - Krummenacher, holder and comparator pairs each at sigma(Vos) of 0.7 mV or less; the design
       aims at 3.5%, since 30 samples estimate sigma only to 13%.
     - ``tot_sigma``, 30 samples, each polarity
   * - Full-scale width over corners: an I_d that follows T/R is 1.2 times lower at ss_cold and
       the width reaches 342 to 351 ns.
     - medium
     - I_d comes from a temperature-compensated current over one rppd, so only R moves it.
     - ``width_fs``, every corner
   * - Clipped coarse full-scale hit with 1 pF on TOTIN: TOTIN moves 200 to 260 mV and the direct
       common-gate device enters triode.
     - medium
     - C_in scales with the slices, about 3 pF in coarse, for 150 mV at most at 1.2 times full scale
       (bcs caps).
     - ``width_fs`` and ``tot_inl`` at 100%; ``fullscale`` at 5 ns
   * - ToT loop, coarse, tau_K = 8 ns: 51 to 60 degrees of margin with C_in 1.5 pF.
     - medium
     - tau_K near 20 ns and one feedback factor for both ranges through the slices; up to 60 uA for
       the OTA.
     - ``tot_stability``, both ranges, every corner
   * - CSA loop with a bare 1 pF input: the feedback factor rises and the crossover lands on the
       cascode poles, 46 to 77 degrees.
     - medium
     - About 2 pF of gate on M1 and an input resistance of 1 kOhm at most for the buffer.
     - ``csa_stability`` at 1 and 10 pF, every corner
   * - CI time: function and startup were 83% of all simulated time, about 160 minutes on 8 cores.
     - medium
     - Transients set their maximum step and the first runs are timed (``doc/benches.rst``).
     - CI's wall time, 30 minutes on 8 cores as the aim
   * - Second reading, case 1: after a POL change with 20 nA of leakage the holder must move by
       0.8 uA, and at a 2.5 kHz crossover it needs about 80 us, while OUT stays high. Parking the
       buffer during the ready delay hides the leakage from the holder.
     - high
     - The buffer stays connected during the ready delay, the holder runs with a boosted tail while
       RDYB is high, OUT is held low meanwhile, and the ready delay restarts on every POL or RANGE
       edge. The CSA's boost ends halfway through the delay (``doc/failures.rst``).
     - ``mode_change`` (own row: POL and then RANGE set with 20 nA of leakage, a hit 18 us after
       each), every corner
   * - Second reading, case 2: a common-gate device stacked on a diode-connected mirror input does
       not fit 1.14 V at PZOUT of 0.55 V.
     - high
     - The current buffer's top mirror input is held 0.2 V below VDD by a follower, and the bottom
       device works into a low-voltage cascode mirror, so no diode VGS is stacked with a
       common-gate device. The mirrors' operating points at the 30 uA peak at ss_cold are in
       ``doc/current_buffer.rst``.
     - ``width_fs`` at ss_cold, whose 5 ns full-scale coarse hit is the 30 uA peak
   * - Second reading, case 3: one lost hit and one doubled hit still counted 3.
     - medium
     - Each expected hit takes at most one edge in its window; every further edge adds 10.
     - ``tests/test_measure.py`` (a lost plus a doubled hit counts 12), used by ``function``,
       ``startup`` and ``mode_change``
   * - First channel, R1: at power-up CSAOUT sat at VDD until 17 us while the ready delay ended at
       16 us. The holder's integrator wound up meanwhile and sank more current from TOTIN than the
       fine pair returns, so TOTOUT stayed at the rail.
     - high
     - The standby replica also holds IN during the CSA boost, so IN is up within a few us. A range
       detector in the bias cell compares the two sides of the CSA feedback pair and restarts the
       ready delay for as long as the CSA is out of range. The holder's slow and fast integrators
       are both cut from VI while the CSA is out of range, and the fast one runs through every
       ready delay.
     - ``startup`` and ``rail_overshoot_startup``, every corner
   * - R2: the AC and noise runs of the POL 1 noise deck read a dead CSA after a live ``op``.
     - high
     - The state was an operating point that ngspice's 10 us transient fallback had left
       unsettled, with IN still climbing. Every small-signal bench of the channel now takes a
       Newton operating point from the nodesets of ``benches/nodesets``, with a 30 us transient
       from zero (``optran``) as the fallback, prints IN, M1's current, CSAOUT, TOTIN and TOTOUT
       from the operating point of each analysis that gives a figure, and the post refuses the run
       when one of them lies outside its window. ``reset`` also clears the ``optran`` setting, so
       every bench gives it again after each reset.
     - ``enc``, ``enc_25pf``, ``threshold_sigma``, ``csa_stability``, ``tot_stability``,
       ``blh_stability``, ``baseline_shift``; ``tests/test_measure.py`` (dead levels fail)
   * - R3: ENC 898 to 1005 e with the input device at 16 to 19% of the noise power.
     - high
     - Noise budget by block in ``doc/noise.rst``.
     - ``enc``, ``threshold_sigma``
   * - R4: coarse full-scale width 377 to 380 ns at tt and 459 ns at ss_hot, fine INL 3.25%.
     - high
     - See ``doc/tot_stage.rst``.
     - ``width_fs``, ``tot_inl``
   * - R5: 5 mV of 1 MHz ripple on VDD fired the fine range at every cycle.
     - high
     - An AC run from VDD showed the path: the input references of the ToT OTA and the current
       buffer are diode stacks from VDD, so TOTIN and PZOUT follow VDD and their capacitors draw
       the ripple through Cf,tot. Both references are now VSS-referred or filtered
       (``doc/supply.rst``).
     - ``ripple`` (own row, fine range, both polarities, tt); ``psrr`` bench and its plot
       (``make psrr-plot``)
   * - R6: PZOUT swung to -0.45 V at the enable edge, and runs stopped there.
     - medium
     - With IN held by the replica through the boost, no node of the signal path leaves the rails.
       The function and startup benches print the lowest and highest IN, CSAOUT, PZOUT, TOTIN and
       TOTOUT.
     - ``rail_overshoot`` and ``rail_overshoot_startup`` (own rows, 200 mV at most)
   * - R7: 'Nodeset on non-existent node' for NG, PG, SO, BOOST, X, XB, TIMB and TIMD.
     - medium
     - Every one of those nodes is touched by MOS devices only. The warning appears when a deck is
       run without the kit's OSDI models loaded, because ngspice then drops those devices and
       their nodes. The run logs of ``signoff sim`` and ``signoff run`` carry no such warning.
       The hints do not make the DC operating point converge, so ``doc/failures.rst`` no longer
       credits them.
     - the run logs (no row)
   * - R8: the ToT loop probe read a return ratio near +160 deg and was refused.
     - medium
     - See ``doc/tot_stage.rst``.
     - ``tot_stability``, both ranges, every corner
   * - R9: runs stopped with 'timestep too small', most at node vbl.
     - medium
     - VBL is decoupled by 2 pF at the holder, and every node has 1 TOhm to ground (``rshunt``).
       The transient operating point takes 10 ns steps, since 100 ns steps stalled at vbl. The
       later stops were a NaN in a Newton iterate at logic edges, not a fault at VBL, and the
       sign-off options use trapezoidal integration with ``vntol=1e-5`` against them. KLU and
       a larger gmin were tried and gave the same rate of about 3% of transient runs. A wrapper
       on the compiled models traced one stop to a runaway Newton iterate at the boost edge that
       ngspice retries from, and another to the comparator's regenerative flip. The transient
       benches bound the step at 5 or 10 ns (the settled linearity bench at 200 ns), which moved
       the stops but kept the rate. The stops that remain are the simulator's. Each is a 'tool:'
       row in the pending list, and the same run with backward Euler stands in for it where it
       can (``doc/failures.rst``).
     - every row; every sign-off run of the channel completes, and the stops left are listed
   * - Second reading of the revised plan, V1: a holder held while TOTOUT is clipped never recovers
       after a POL flip in fine.
     - high
     - The holder is held only while the CSA is out of range, never on a TOTOUT clip, and the ready
       delay restarts on POL and RANGE edges with the fast integrator running through it.
     - ``mode_change``, every corner
   * - V4: one Cpz unit moves the tail by 2.5%.
     - medium
     - Cf and Cpz are built of a 7 um MIM unit (75 fF), Cf of 4 units and Cpz of 78 and a trim of
       0.77 unit, so one unit is 1.3% of the ratio. The layout fault leaves one whole unit out.
     - ``pz_tail``; the layout fault, caught by ``lvs`` of ``signoff/csa_core.toml``
   * - V5: an optran of 100 us on every analysis would push CI past its aim.
     - medium
     - Newton operating points from nodesets (``tools/nodesets.py``) land in the settled DC state;
       the noise, loop, baseline, matching, fullscale and modes benches start there, with the
       30 us optran as a fallback that signoff notes. ``doc/benches.rst`` gives the times.
     - CI's wall time
   * - Holder settled at ff_cold and at ff with 85 C: stray currents into VI put TOTOUT 4.5 to 14 mV
       off VBL.
     - high
     - Minimum-gate switches on VI, VF parked at VR, a narrower nA mirror and cascodes.
     - ``tot_inl`` on the settled bench, ff_hot corners
   * - ENC at ff and 85 C reached 1482 e: D1 fell under M1's VDSAT, and XA2 and the buffer's
       cascodes left saturation.
     - high
     - XREG at M1's density; buffer cascodes on VCN, long XMQ.
     - ``enc`` at ff_hot_low and ff_hot_high
   * - Fine ToT loop: 59.9 deg at ff_cold POL 1, 58.5 at tt with bcs passives; the Miller zero sat
       far above the fine crossover.
     - low
     - 40 kOhm more zero resistance in fine only.
     - ``tot_stability``, both polarities; its crossings row at tt, bcs
