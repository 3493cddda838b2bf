Design failures at channel level
================================

These are the failures we met while putting the seven cells together into the channel, each with
its cause and the fix that went in. Failures inside one block are noted in that block's own page
(``doc/csa_core.rst``, ``doc/current_buffer.rst``, ``doc/tot_stage.rst`` and the others).

Operating point of the whole channel
------------------------------------

ngspice's DC operating point of the enabled channel fails: gmin stepping and source stepping both
give up, and ngspice falls back to a transient operating point of 10 us. That fallback stopped while
IN was still climbing through the CSA feedback, and the POL 1 noise deck read a CSA with a
transimpedance of 24 Ohm (CSAOUT at VDD, IN at 0.21 V). The ``.nodeset`` hints in the bias cell, the
comparator and the holder do not make the DC solution converge either. They are kept only as
starting values. The 'Nodeset on non-existent node' warnings seen on some runs come from decks run
without the kit's OSDI models, which drops the MOS devices and with them every node that only MOS
devices touch. The run logs of ``signoff sim`` carry no such warning.

Every small-signal bench now sets ``optran 0 0 0 10n 30u 0``, so each operating point is a 30 us
transient from zero in which the channel powers up through its own ready sequence. Each bench then
prints IN, the current of M1, CSAOUT, TOTIN and TOTOUT from the operating point of the very analysis
that gives its figure, and ``tools/measure.py`` refuses the run if one of them lies outside the
working window. With 100 ns steps that transient stalled on some corners. The transient benches still
start with EN low and enable the channel at 0.5 us (``benches/settle.spice``).

Power-up and the baseline holder
--------------------------------

With EN tied to the supply, IN started at VSS and crept up through the CSA feedback at about
20 mV/us, so CSAOUT sat at VDD until 17 to 23 us. The fixed ready delay ended at 15 us, and the
holder's fast integrator had meanwhile wound VI up while TOTOUT was clipped. Three changes fixed it.
The standby replica also holds IN while BOOST is high, so IN is at M1's gate level within a few us.
A range detector in the bias cell compares the two sides of the CSA feedback pair and restarts the
ready delay while the CSA is out of range. Both holder integrators are cut from VI while the CSA is
out of range.

Standby level of CSAOUT
-----------------------

In standby the CSA amplifier is off, and CSAOUT settled at either rail depending on how the
operating point was found. When EN rose from the high state, CSAOUT fell by 0.6 V and pulled PZOUT
0.4 V below VSS through Cpz. CSAOUT is now parked on the feedback reference while EN is low.

ngspice stalls at VBL
---------------------

Several transients stopped with 'timestep too small' at node vbl, one of them when the ready trigger
switched at 19 us in the startup bench. VBL reaches the chip only through 10 kOhm and carries the
gates of six pMOS pairs. A 2 pF MIM capacitor on VBL in the holder removed that stall, and every node
now has 1 TOhm to VSS (``rshunt`` in the sign-off options), which leaves the nA nodes' currents
unchanged to 1 pA.

Supply ripple
-------------

With 10 mV at 1 MHz on VDD, TOTOUT moved by 60 to 73 mV and the fine range fired at every cycle
(``ripple`` bench, tt, POL 0). An AC run from VDD gave 3.5 V/V at TOTOUT, 0.34 V/V at TOTIN and
0.47 V/V at PZOUT. The input references of the ToT OTA and of the current buffer are diode stacks
from VDD, so the virtual grounds follow VDD, and their capacitors to VSS draw the ripple current
through Cf,tot and Cpz. The current buffer's reference now reaches PZOUT through 250 kOhm and
2 pF, and with that the ``ripple`` row gives exactly 2 pulses in both polarities (fine range, tt,
extracted core, ``make check`` on commit e0217b7). The ToT OTA's reference is still the plain
stack, so the rejection at TOTOUT is not yet what a TDC beside the channel needs, and the PSRR
plot of the datasheet waits for it.

ngspice's per-device noise totals
---------------------------------

In the integrated noise summary, ngspice's total for each OSDI device (the PSP transistors) was
larger than the output's total noise. The per-mechanism entries add up correctly, so the noise
bench sums each device's mechanisms in power itself.

CSA boost and the end of the ready delay
----------------------------------------

The CSA's boosted feedback leaves about 0.6 uA more on PZOUT than G times the leakage. With the
boost ending together with the ready delay, TOTOUT stepped by up to 75 mV in the fine range just as
OUT was released, and OUT went high with no hit. The bias block now has a BOOST output that ends
about halfway up the ready ramp, so the holder still runs fast when the offset steps out.

Loop-probe phase margin
-----------------------

The ToT loop's gain falls below unity at low frequencies, because the baseline holder closes around
it. The first phase-margin code looked for the first unity crossing and refused such a loop. It now
takes the last downward crossing and follows the phase from the peak of the loop gain.

Noise bench operating points
----------------------------

The POL 1 fine noise run at tt read a live channel in its noise analysis and a dead one in its AC
analysis (TOTIN 0.86 V, TOTOUT at VSS), and the post refused it. The bench now gives ``optran``
again after the ``reset`` between the two analyses, and both land in the same state, so the reset
appears to drop that setting and leave the AC run to gmin and source stepping.

The transient operating point itself still stops with 'timestep too small' in some runs, and which
runs do changes with the step and with small edits anywhere in the channel. With 10 ns steps the
ss_cold POL 1 fine run stopped. With 20 ns two tt runs stopped (POL 0 coarse, POL 1 fine) that
converged with 10 ns. We ran the failing tt POL 1 fine case as a plain transient, and it stopped at
7.28 us, where TOTOUT rises through VTH and the comparator flips during power-up. With VTH moved to
0.65 V the same transient ran to 30 us. The bench now steps by 5 ns, which settled every noise run
at tt, ss_hot and ss_cold, but the ff_cold POL 0 coarse run stopped, and at tt the power bench
(POL 1 coarse, 3.4 us) and the function bench (POL 0 coarse at 5.7 us, POL 1 fine at 50.7 us)
stopped too, where they had run in the last full run.

A MOS load of about 10 fF on the comparator's push-pull node C (an nMOS gate of 1 by 1 um) made
five stalled cases run through: the tt POL 1 fine operating point with 20 ns steps, the ss_cold
POL 1 fine one with 10 ns steps, the ff_cold POL 0 coarse one with 5 ns steps, and both stalled
function runs at tt, which then gave 3 pulses each (decks run directly in ngspice, diagnostic). The stalled power run at tt only moved from 3.4
to 9.6 us with it, so the comparator is not the only place. It slows the rising decision from 10.2 to
18.5 ns at 5 mV overdrive and the falling one by 1.9 ns (comparator alone, tt), and loads of 2 to
4 fF did not help, so it is not in the design. A push-pull stage with more current into C could
carry the load without the delay.

Noise cuts that were not kept
-----------------------------

* A 250 kOhm and 2 pF filter on the buffer's IBCB line made the transient operating point of both
  POL 0 noise runs stop at tt. The same filter on the NB line alone converges and is kept.
* Halving the buffer's replica current (XLN3 and XLQ3 at 0.4 um) cut the fine-range noise at TOTOUT
  from 6160 to 6035 uV (tt, POL 0), but the standing current would then be ten times a 0.2 uA
  difference between 10 uA of gate loads and half the tail, which mismatch alone can cancel.
