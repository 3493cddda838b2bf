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

The small-signal benches then set ``optran 0 0 0 10n 30u 0``, so that each operating point was a
30 us transient from zero in which the channel powered up through its own ready sequence. With
100 ns steps that transient stalled on some corners. Each bench prints IN, the current of M1,
CSAOUT, TOTIN and TOTOUT from the operating point of the very analysis that gives its figure, and
``tools/measure.py`` refuses the run if one of them lies outside the working window.

Newton does converge once it starts near the live state. ``tools/nodesets.py`` takes the node
voltages at the end of that 30 us transient (``benches/nodeset.spice``, tt and ss_cold, each POL
and RANGE) and writes them as ``.nodeset`` files under ``benches/nodesets``. From them Newton lands
in about 20 iterations on the settled DC state, with the holder's integrators balanced. From the tt
levels it failed at ss_cold only, where the bias cell's CTAT follower node CB ran to -0.94 V, so the
ss corners take the ss_cold levels. The power-up itself can stop in ngspice like any transient
(at tt in 10 ns steps with XREG at 128/1 um, ``build/exp/i21/vC_st_*``, where 8 and 12 ns ran
through), so the tool runs a stopped power-up again in 8 and then 12 ns steps. The transient
operating point stays as the fallback
(``optran 1 0 0 ...``), and signoff notes a bench in which it was used. The section "CI over its
time limit" below gives the runs. The ``function``, ``startup``, ``power`` and ``ripple`` benches
and the model bench keep their former start (``benches/settle.spice``: EN low, the channel enabled
at 0.5 us), the pz chain its 60 us transient, and the ``linearity`` bench its 30 us transient and
270 us of settling, because its hits stopped in ngspice when they started from the DC state.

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

That did not end the stalls. The full sign-off run on commit e0217b7 still lost 19 runs this way,
and five of them (startup tt POL 0 fine, startup ss_cold POL 1 coarse, function ss_cold POL 0
fine, modes ff_cold fine in both polarities) stop at the same time on every rerun. With
``set ngdebug`` the startup run at tt prints 'non-convergence, node vbl is nan' at 16.1 us: a
Newton iterate turns to NaN, and from then on every shorter step fails. Node vbl is only the first
node in the list, not the cause. In the two stops that we traced, the NaN comes on a logic edge
driven by a slow node. In the startup run it is the comparator's decision while TOTOUT crawls
through VTH, and in the modes run at ff_cold it is the boost inverter on the ready RC. The function
run at ss_cold stops at the end of a fine pulse, with OUT still high. The comparator and the boost
chain alone, on the same slow ramps, run through.

The stops are chaotic. Widening the 2 pF on VBL by 0.3% moved one of them and cleared four, so a
change is judged on many runs. We reran the five decks up to 2 us past each stop with the VBL
capacitor at up to seven widths from 36.8 to 37.4 um:

================================  ==============
Options                           runs stopped
================================  ==============
gear, reltol 1e-4 (as before)     7 of 29
trap, reltol 1e-4                 1 of 29
gear, trtol 1                     1 of 20
gear, reltol 1e-4, vntol 1e-5     0 of 29
================================  ==============

In full runs, vntol alone still stopped 2 of 16 (startup ss_cold and modes ff_cold, at other
times than before). The trace of one of them showed the same picture at the comparator. With
trapezoidal integration and vntol 1e-5, the seven stopped decks then ran through, and of 16 full
runs of startup (tt and ss_cold), modes (ff_cold) and function (ss_cold) one stopped, at the range
detector's edge in the bias cell 2 us after the supply ramp. Backward Euler (gear of order 1) ran
all seven decks through but took 1.5 to 3 times the steps, which CI cannot afford.

The sign-off options are now ``method=trap reltol=1e-4 vntol=1e-5``. With reltol at 1e-4 the
Newton test on a node at 0.5 V is already 50 uV, so the looser vntol only acts on nodes within
0.1 V of VSS. The NaN most likely comes from a Newton iterate of kilovolts at a node that a MOS transistor
turns on within one 10 to 20 ns step. A small deck of one nMOS, one pMOS and one rppd returned NaN
with a terminal at -1e9 V and finite currents at 1e6 V. The ``vmax`` warnings that the poly
resistors print at each stop fit that picture, but we did not find which node runs away, nor
whether the compiled MOS model limits its Newton steps.

Later stops showed the same picture at other slow decision nodes: the range detector's DH and DL
(bias cell, 2 us after the supply ramp at ss_cold, and in the power bench at tt), and the boost
edge 3.3 us after a POL edge at ff_cold, where the poly resistors of the CSA feedback warned. As a
third attempt, the comparator's node C, DH, DL and the boost inverter's input BK each got an nMOS
gate of 1 by 1 um (about 10 fF), which bounds the swing of such a node within one time step. The
noise work had found that load on C to clear five stalled runs. With it the stalled power run at
tt and all four startup runs at ss_cold ran through, the function runs at ss_cold completed, and
three of the four modes runs at ff_cold stopped (two of them on the boost edge, where they stopped
before). Every run of the sign-off is still not shown to complete, and the stops stay listed with
the rows that lose runs.

Two more attempts went at the solver and the options. Neither changed the rate.

* KLU in place of Sparse 1.3 (``.options klu`` in the transient benches). Of the ten runs that had
  stopped in the per-bench runs on 8fd6812, nine ran through, but ``signoff sim`` of function,
  startup, modes and fullscale on 5d7b727 stopped 4 of 44 runs, three of them runs that Sparse had
  finished (function ff_cold POL 0 fine at 5.6 us, startup tt POL 0 coarse at 9.8 us, startup
  ss_cold POL 1 coarse at 12.9 us). KLU also can't run ``.noise``. Reverted.
* ``gmin=1e-10`` in the sign-off options. Of the compiled models only the poly resistors read gmin.
  Seven of eight stopped runs ran through, and then 4 of 122 transient runs of every transient bench
  and corner stopped elsewhere (power tt POL 0 fine at 9.9 us, two linearity runs at ff_cold and
  ss_cold, and the startup run at ff_cold that no option had cleared). That is the same rate as
  before, so it was not kept.

The stop rate stays near 3% of the transient runs whatever the setting, and each change moves the
stops to other runs. To see where the NaN starts, we wrapped the kit's compiled PSP and poly
resistor models in a small diagnostic library, outside the project, that reports every evaluation
with a terminal beyond 5 V or a residual that is not finite. On the startup run at ff_cold POL 1
fine it showed this sequence:

#. At 13.19 us, while BKB rises through 0.3 V, a Newton iterate puts BOOST at 5.1 V. That time
   point still converges.
#. In the solve of the next point, at 13.21 us, the comparator's C swings to -27 V and the sources
   of its hysteresis switches to -7 V.
#. Then the buffer's nodes reach 1e14 V and the PSP drain residuals turn to NaN. Every shorter
   step after that fails.

ngspice cuts the time step after a failed Newton solve, but it does not restore the last good
solution. The compiled models are evaluated at the previous iterate, and the built-in devices
would instead predict from their stored states. The PSP model also has no Newton voltage limiting.
One runaway iterate at a logic edge therefore poisons every retry. The remedy lies in the
simulator, which the project does not change, so the stops stay listed with the rows that lose runs.
A bound of 10 ns on the step carried that startup run through, at twice the steps, but so did
other settings for other single runs, and it was not tried on the whole set.
Backward Euler, which had carried the seven stopped decks through, took 2.5 times as long on the
whole function bench at tt (160 to 186 s a run against 65 to 73 s), which the CI budget can't carry.

After the holder and ToT stage changes of commit bc2a7dc, ``signoff run`` lost seven runs this
way: function tt POL 1 coarse and ss_cold POL 1 coarse, three of the four power runs near 9.8 us,
startup ss_cold POL 0 fine, and modes ff_cold POL 1 coarse. With the same model wrapper, the
function run at tt showed the comparator as the origin. At the decision on the 10% hit (25.03 us)
Newton iterates put its NAND output at 9.6 V, XB at 7 V and C at -30 V. The hysteresis switches
close a regenerative loop through X and XB, so the flip is a bistable problem for one Newton solve.
Its step was 10 ns. As a fourth attempt, the transient benches now bound the step as the
linearity and fullscale benches already did: 5 ns in function and modes, 10 ns in startup and
power (it was 50 ns in power). Every function run at the four corners then gave 3 pulses (runs
``build/fn5_tt``, ``build/fn5_sshot``, ``build/fn5_sscold``, ``build/fn5_ffcold``), and the power
runs at tt, the modes runs at ff_cold and the startup runs at ss_cold all completed
(``build/pw10``, ``build/mo5_ffcold``, ``build/st10_sscold``). The other corners of modes and
startup then lost two other runs (modes tt POL 0 fine at 2.9 us, startup tt POL 1 coarse at the
first hit at 100.2 us, runs ``build/rest/baltot_modes_tt`` and ``build/rest/baltot_startup_tt``),
so the bound moves the stops as the options did, and the rate stays the same. The bounds were kept,
since they match the other transient benches and keep function_tt, which the planted POL fault
needs, complete. The function bench takes about half as long again. A hysteresis that engages a few ns after the decision would take the
regenerative loop out of a single Newton solve, and is the next step in the comparator.

The CI run on commit 4c81ff8 showed the cost of a stop to a planted fault. With the POL select
swapped, function_tt gave 1, 2 and 1 pulses in three runs at tt, but the POL 1 fine run stopped at
5.3 us. signoff then judges the row an error under the fault, not a fail, and does not count the
fault as caught. On commit 3db76e6 all four faulted runs complete and the fault is caught.

Stops that stay with the simulator
----------------------------------

The stops above are the simulator's, not the circuit's: every accepted time point lies within the
rails, and the runaway starts inside one Newton solve that ngspice 45 then retries from. We stopped
hunting for solver settings and keep the sign-off options. Each run that still stops is a 'tool:'
row in ``signoff/pending``, and the same run with backward Euler (gear of order one) stands in for
it where it can. The stand-in configuration is ``standin/baltot.toml``, outside ``signoff/``, so
the sign-off does not run it, and ``make check`` runs the stand-ins beside it. For the model bench
gear of order two stands in (``standin/baltot_gear2.toml``): backward Euler stopped it at tt as
well (at 10.54 us in the POL 1 coarse channel run), and at ff_hot_low it gave an agreement of
13.5% (fine POL 1: 21.8 ns/fC on the transistors, 18.9 on the model), far from every trapezoidal
run of the bench.

On commit 1dc5bcf the stopped runs were startup tt POL 1 coarse (100.18 us), modes tt POL 0 fine
(2.91 us) and one baseline operating point at ss_cold POL 1 fine. With the holder change of commit
3db76e6 all three run through, and four runs of the settled ``linearity`` bench stopped instead,
each during a hit (ff_cold POL 0 fine 25 ns at 274.03 us, ff_hot_low POL 0 coarse 5 ns at
270.12 us and POL 1 coarse 25 ns at 270.14 us, ss_hot POL 0 coarse 25 ns at 278.21 us). With that
bench's present steps (a 10 ns operating point and steps up to 200 ns, section "CI over its time
limit") all 48 of its runs complete, so no sign-off run of the channel needs a stand-in now
(``build/exp/r21_lin`` and ``build/exp/r24_lin_tt``). The circuit changes for the ENC at ff and
85 C moved the stops again (six runs of the sign-off of commit 67331ac), and so did the fine
range's extra Miller zero resistance (section "ToT loop margin in the fine range"): the sign-off
run of commit 35f0129 has twelve stopped runs, every one with 'timestep too small' at node vbl. Those
twelve were not traced one by one. Each stand-in runs through; those of the function, startup and
linearity runs lie among the figures of the runs beside them, and the model bench's gear-2 block
runs read Cf,tot 3.5% under the trapezoidal ones at tt. The stops that stay are:

==============================  ===========  ======================================
Run (commit 35f0129)            Stop         Stand-in (``make standin``), backward
                                             Euler where no method is named
==============================  ===========  ======================================
function ff_hot_high POL 1      1.75 us      3 pulses, overshoot 4.2 mV
coarse
startup ff_cold POL 1 coarse    12.46 us     2 pulses, overshoot 17.3 mV
linearity ff_cold POL 0         306.21 us    INL 2.89%
coarse 25 ns
linearity ff_cold POL 0 fine    306.21 us    INL 1.44%
5 ns
linearity ff_cold POL 1 fine    306.22 us    INL 1.51%
5 ns
linearity ss_cold POL 0         282.20 us    INL 2.88%
coarse 25 ns
linearity ss_cold POL 0 fine    274.04 us    INL 2.82%
25 ns
linearity ss_cold POL 1 fine    306.26 us    INL 2.16%
5 ns
linearity tt POL 0 fine 5 ns    286.17 us    INL 1.52%
linearity tt POL 1 fine 5 ns    306.23 us    INL 1.44%
model tt, transistor channel    20.13 us     gear 2: agreement 5.74%, a miss
POL 0 coarse
model ff_hot_low, fine ToT      7.79 us      gear 2: agreement 4.60%
block run
==============================  ===========  ======================================

Every run under the planted faults completes in that run. A hysteresis that engages a few ns after the comparator's decision is the
circuit remedy still open.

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

Pole-zero tail at the slow corners
----------------------------------

The full sign-off run on commit 1effe42 gave 3.6% at ss_cold POL 1 against 0.76% at POL 0, and 1.9
and 1.4% at ss_hot (extracted core, 78 Cpz units). The first attempt lengthened the pz bench's
transient operating point from 30 to 60 us. At 30 us the bias lines were still moving at ss_cold,
CSAOUT drifted by 0.6 mV during the measurement, and that drift put 2% of the hit's charge into one
polarity and took it from the other. With the settled start both polarities agree, but the row still
missed: ss_cold 1.46 / 1.54% and ss_hot 1.44 / 1.79% (POL 0 / 1), tt 0.56 / 0.65% and ff_cold
-0.02 / +0.08%, all extracted, in copies of the signoff decks with the longer operating point.

The tail has the sign of the signal at the slow corners and is near zero at ff_cold, so no whole
count of Cpz units serves. By the slope of 1.1 to 1.2% a unit, 79 units would have left ff_cold near
-1.2% and 78 leaves ss_hot at 1.8%. A trim unit of 7 by 5.25 um (0.75 unit), added to the extracted
netlist, gave -0.89% at ff_cold POL 0 and +0.95% at ss_hot POL 1. The drawn trim is 7 by 5.4 um
(0.77 unit), which centres the two ends at -0.93 and +0.93% on the extracted core. The schematic
core reads 0.2 to 0.3 points lower and misses at ff_cold POL 0 (-1.12%), because the trim is set
for the extracted core that the rows run on. The cause and the figures of every corner are in the
csa_core page (section Pole-zero cancellation).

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

Fine-range threshold_sigma
--------------------------

The fine threshold is 28 mV and cannot rise, so the row has to be met by lower noise. On commit
5d7b727 the noise bench gave 3.66 and 3.77 sigma at ff_cold (POL 0 and 1) and 4.05 and 4.17 at tt.
At the ff_cold gain of 67.3 mV/fC, 5 sigma allows 31.4 mV² at TOTOUT, and M1 alone gives 23.1 mV²,
so the rest of the channel would have to fall from 35.4 to 8.2 mV². The attempts below were run
on the branch ``finenoise``, each with the noise bench at 10 pF and 20 nA (schematic channel with
the extracted CSA core). Their run folders were in that branch's ``build/`` and are not kept.

Attempt 7
    Bleeder, reference and bias branches at gm/ID 11 (L = 2 um) with 0.3 V of rppd in place of
    gm/ID 5 with 0.1 V, 50 mV of rppd under every pMOS unit on IBCB in the buffer, and the buffer's
    pMOS fold at gm/ID 7. It gave 3.82 and 3.91 sigma at ff_cold (run ``fn_a1_ff``). The bleeder's
    share fell only from 6.4 to 5.1 mV², because its filtered gate followed the source through Cgs
    and the degeneration did not act in the noise band.

Attempt 8
    Attempt 7 with a 20 pF MIM from the bleeder gate to VDD and 2 pF on the XP1 gate. It gave 3.92
    and 3.96 sigma at ff_cold (``fn_a2_ff``) and 4.36 and 4.39 at tt (``fn_a2_tt``). The buffer part
    made the channel fire with no hit at ss_cold, POL 0, fine, when the ready delay ended after the
    EN cycle (``fn_a2_fn_sscold``), and took 10 deg off the CSA loop margin at ss_cold with 1 pF
    (84.5 deg, ``fn_a2_loop_sscold``).

Attempt 9
    Attempt 8 with the buffer's replicas cut to three fingers (standing current about 4.5 uA). It
    gave 4.16 and 4.17 sigma at ff_cold (``fn_a3_ff``), but the fine peak response fell 3.4%, so
    about half of the gain came from a lower gain.

The best design that kept every other row was the csa_amp part of attempt 8 alone: 3.78 and 3.86
sigma at ff_cold (``fn_c_ff``), 4.21 and 4.27 at tt (``fn_c_tt``) and 4.99 and 5.24 at ss_cold. It
was not merged. It buys about 6% of the fine noise power with a 20 pF capacitor, a quarter of the
channel's capacitor area, and halving every remaining source in csa_amp and the buffer would still
leave about 4.4 sigma at ff_cold. What is left lies in the drawn core (the Rf copies), in the 2 pF
PZOUT shunt, and in how the threshold is set. The fine gain is 31% higher at ff_cold than at
ss_hot while the threshold is fixed in volts, so the row is hardest where the signal is largest. A
threshold set in charge by the per-channel trim of the multichannel block would remove that spread.
The row stays open with the figures of the current design.

ToT stage rework
----------------

The rework moved the ToT loop break to the OTA's input gate (port SENSE of tot_stage), raised
I_d and took VREF off the supply. The entries below are in the order we met them. Runs named
"scratch" are copies of a ``signoff sim`` run's deck with one device changed, run by hand at the
same corner.

Loop margin at the new break
    With the break at SENSE the ``tot_loop`` row read 57.4 deg coarse and 59.9 deg fine at tt
    (``signoff sim``, I_d 2.72 uA). The loop holds two integrations below a few MHz (the OTA and
    the pair charging Cf,tot), and the Cf path brings the phase back through a zero at
    1/(2 pi tau_K), near 5 MHz. The crossover near 18 MHz was already close to the best place
    between that zero and the OTA's output pole, so only a higher output pole could help. We
    raised the Miller zero resistor XRZ in scratch runs at tt: 5 kOhm gave 58.2/60.8 deg
    (coarse/fine), 12 kOhm 60.3/62.9, 25 kOhm 64.2/67.1, 40 kOhm 69.0/72.3 and 80 kOhm
    78.6/84.0. At 80 kOhm the loop gain is flat within 2 dB from 18 to 32 MHz, so its crossover
    would wander over the corners, and we took 40 kOhm. With the 130 fF Cf unit described under
    "INL at tauc 25 ns" it went to 80 kOhm after all.

Full-scale width hot and cold
    With I_d 2.72 uA and flat in temperature, the full-scale width at ss came out 388.7 ns
    coarse at 85 C and 283.5 ns at 0 C (POL 0, ``signoff sim``). The pairs carried exactly I_d/2
    and I_d/4 at both temperatures, and the hit brought the same 768 fC into TOTIN, but TOTOUT
    fell at 2.55 mV/ns hot against 3.26 mV/ns cold. We did not find where the missing current
    goes. The I_d reference now has a larger PTAT share (XMPID 3/4 um, XRCT 500 um), which gives
    2.94 uA at tt rising 7.6% from 0 to 85 C at ss, and the widths became 349.7 ns at ss_hot and
    272.2 ns at ss_cold (coarse, POL 0, with VREF still fed by 0.8 uA just before commit
    eafd778).

Baseline of TOTOUT at ss_cold
    At ss_cold POL 1 coarse the full-scale width is 390.6 ns against 272.2 ns for POL 0. Before
    the hit TOTOUT rests 5.4 mV above VBL, 1.6 mV under the 7 mV threshold, so the pair's
    exponential tail takes a long time to cross it. In an earlier run at ss_cold POL 0 it rested
    19 mV below VBL, with the holder sourcing 0.85 uA and the pairs absorbing 0.5 uA. The baseline
    is the holder's, and it is not mended here.

Supply gain of the OTA reference
    The VDD-to-VSS diode stack put VREF near VDD/2, and TOTOUT moved 3.5 V/V with VDD at 1 MHz.
    VREF is now a current-fed nMOS diode, and the ``psrr`` bench gives -2.2 dB at tt, -7.9 dB at
    ss_hot, -2.5 dB at ss_cold and -2.3 dB at ff_cold (commit eafd778). What is left comes
    through the pMOS current sources on TOTIN (pair tails, holder, buffer), whose gate lines
    carry their own capacitance and do not follow VDD at 1 MHz. TOTIN itself moves by 6 mV/V.

Power-up stall with a slow VREF
    With VREF fed by 0.8 uA, the ``tot_loop`` operating point at ff_cold fine stopped with
    'timestep too small' at node vbl. A transient from zero showed the stall at 2.8 us, with
    TOTOUT at VDD and TOTIN at 47 mV while the 2 pF on VREF was still charging. The old diode
    stack and a 1.6 uA feed both run through. VREF is now fed with 1.6 uA and a diode twice as
    wide, at the same level, and all eight ``tot_loop`` runs then completed (64.3 to 76.7 deg,
    commit eafd778). After the Cf and XRZ change of commit e75cdf8 the ff_cold fine run stops
    again in the same way. A plain transient of the same deck from zero (``tran`` with ``uic``)
    runs through the 30 us, so the stall belongs to ngspice's transient operating point at VBL,
    which the channel's other benches have met as well. The ``tot_loop`` bench now takes that
    operating point in 5 ns steps, and all eight runs complete (63.7 to 86.4 deg).

INL at tauc 25 ns
    With 175 fF Cf units and I_d 2.94 uA the ``linearity`` row at tt gave 2.50/2.82% coarse
    POL 0 (tauc 5/25 ns), 2.40/3.00% coarse POL 1, 2.03/4.28% fine POL 0 and 2.28/7.87% fine
    POL 1 (commit eafd778). The fine misses come from the 10% hit, which peaks under I_d at
    25 ns, so the pair never saturates and the width grows with the linear response above the
    28 mV threshold (67.8 ns at 10%, then 110.5 ns at 20%). Cf units of 130 fF in every slice
    shorten tau_K by a quarter and needed XRZ at 80 kOhm to keep the margin (69.4/70.0 deg at
    tt, 63.6/63.7 deg at ff_cold in scratch runs). The fine figures at 25 ns fell to 2.92% POL 0
    and 4.39% POL 1, but the coarse ones rose to 3.14/3.94% POL 0 and 2.47/3.82% POL 1, because
    the widths between 40 and 60% of full scale fell up to 11 ns under the line. Slice 0 now
    keeps 130 fF and slices 1 to 3 went back to 175 fF.

    With slice 0 at 130 fF and slices 1 to 3 at 175 fF the row gave 2.73/3.16% coarse POL 0,
    2.37/3.15% coarse POL 1, 1.71/2.91% fine POL 0 and 1.69/4.39% fine POL 1 (commit e75cdf8).
    Three settings still miss, all at 25 ns.

baseline_shift: the holder at ss_cold
-------------------------------------

At ss_cold POL 0 fine the ``baseline`` run was refused as a dead state, with TOTOUT at 0.284 V
(66 mV under VBL) at the end of the 30 us transient operating point. The ``function`` run of the
same setting lost its 10% hit, and the ``linearity`` runs gave no complete pulse for a hit. In a
transient from power-up (diagnostic deck, same corner and setting) the CSA came into range 6.5 us
after EN, and while the CSA was boosted TOTIN sat as low as 0.14 V with TOTOUT at the top rail, so
the holder's fast integrator kept VI at VSS. The boost ended only 2.5 us before RDY rose, VI then
had to climb 0.3 V through XSF, and at RDY TOTOUT was still 21 mV under VBL. The slow integrator
took it from there with a time constant of about 100 us.

The fix holds both integrators while BOOST is high as well (the bias cell's INR now also falls on
BOOST), and presets VI during the hold to the gate level of a replica of the holder's output sink.
With it (commit 5b39227, schematic channel with the extracted CSA core):

* ``baseline`` ss_cold POL 0 fine: TOTOUT 0.3499 V, shift 0.059 mV (``build/base1_sscold_p0_fine``)
* ``function`` ss_cold POL 0 fine: 3 pulses (``build/fun1_sscold_p0_fine``), and 3 pulses in all
  four settings at tt (``build/fun1_tt``)
* ``linearity`` ss_cold POL 0 fine: complete pulses, 1.58% at 5 ns and 5.38% at 25 ns
  (``build/lin1_sscold_p0_fine``). The 25 ns figure is the low end of the fine range, below.
* ``linearity`` ss_cold coarse at 25 ns: the 10% hit now gives 91 ns in POL 0 and 134 ns in POL 1
  (27 and 152 ns before), and the INL is 2.78% and 2.55% (``build/lin1_sscold_coarse25``).

No bench needed a longer operating point or a later first hit. Over all 16 settings the
``baseline`` row then gave at most 0.82 mV (``build/base2_all``, and ``build/base3_fine`` for the
fine runs at tt and ff_cold, which stopped in ``build/base2_all`` as told in the next section).

tot_inl: the low end of the fine range at 25 ns
-----------------------------------------------

At 25 ns the fine INL missed at tt POL 1 (4.06%), ss_hot (7.03% POL 1, 4.58% POL 0) and ss_cold
POL 1 (5.24%), always with the 10% hit short against the line. A 10% fine hit at 25 ns delivers
its charge at about the pair's full current I_d/4, so the pair tracks the input current and
TOTOUT peaks at only about 1.5 times the 28 mV threshold (41 mV at tt POL 1). We tried the
following, the first two in diagnostic decks made from the ``signoff sim`` deck of tt POL 1 fine
25 ns (``build/lin0_tt_fine25``, 4.07% before).

* Slice 0 pair at 32/2 um (gm/ID up, knee down): the 10% hit gave no pulse at all, because a
  larger gm lowers the input current that reaches the threshold. Dropped.
* Slice 0 Cf at 100 fF, slices 1 to 3 at 185 fF: the first step fell from 44 to 35.5 ns, but the
  run stopped at 32 us with 'timestep too small' at node vbl. Not pursued, because the lag below
  acts on the cause.
* A lag of the pair gates in the fine range (15 kOhm from FB to the FB-side gates, bypassed in
  coarse), commit 613b2f6. The charge now collects on Cf before the pair discharges it.

  With the lag alone (commit 613b2f6, 9.3 ns of lag at tt) every fine setting met the row, at
  worst 2.97% at ss_hot POL 1 and 25 ns (``build/lin2_tt_fine``, ``build/lin2_sshot_fine``,
  ``build/lin2_sscold_fine``, ``build/lin2_ffcold_fine``), but the ``baseline`` runs at tt POL 0
  fine and ff_cold POL 1 fine stopped in their transient operating point with 'timestep too
  small' at node vbl (``build/base2_all``). Both ran through without the lag, in copies of the
  same decks. A 200 fF MIM capacitor on the lagged node (XCL, commit e2f9cc5) lets both run
  (``build/base3_fine``) and lengthens the lag to about 12 ns. With it (schematic channel with
  the extracted CSA core, INL at 5 / 25 ns):

  ========  ===============  ===============  ==================================
  Corner    POL 0            POL 1            Run
  ========  ===============  ===============  ==================================
  tt        1.95 / 1.52%     1.55 / 1.85%     ``build/lin3_tt_sshot_fine``
  ss_hot    1.51 / 2.58%     1.37 / 2.44%     ``build/lin3_tt_sshot_fine``
  ss_cold   stopped / 1.81%  0.88 / 1.63%     ``build/lin3_sscold_ffcold_fine``
  ff_cold   2.40 / 1.94%     2.42 / 1.88%     ``build/lin3_sscold_ffcold_fine``
  ========  ===============  ===============  ==================================

  The ss_cold POL 0 run at 5 ns stopped with 'timestep too small' at node vbl at 28.0 us, in
  the third pulse. It gave 0.87% with the lag alone.

  At tt POL 1 and 25 ns the 10% hit now gives 64 ns against 92 ns at 20%. The lag also delays
  the discharge of fast hits, so the 5 ns figures rose a little. In coarse, where the lag is
  bypassed, tt gave 2.07 / 2.04% at 5 ns and 2.91% POL 1 at 25 ns (``build/lin2_tt_coarse``,
  commit 613b2f6). The POL 0 coarse run at 25 ns stopped with 'timestep too small' at node vbl
  at 24.2 us, at the end of the second pulse, which is the stall described under "ngspice
  stalls at VBL".

  The ``function`` bench with that 12 ns lag gave 4 rising edges at ff_cold fine in both
  polarities (``build/fun3_corners``, commit e2f9cc5). The full-scale pulse ended at 30.29 us and
  a second one of 18 ns followed at 30.38 us. TOTOUT was not saved in that run. Most likely the
  lagging pair drove TOTOUT under VBL and its rebound crossed the threshold. The other ten settings at ss_hot, ss_cold and ff_cold gave
  3 pulses. Copies of the ff_cold POL 0 fine deck gave 3 pulses both with 15 kOhm and no XCL
  and with 10 kOhm and XCL (about 8 ns), so XRL is now 10 kOhm (commit fa512b4).

  With 10 kOhm the ss_hot fine runs at 25 ns gave 2.76% in POL 0 and 3.17% in POL 1
  (``build/lin4_sshot_fine25``), so POL 1 misses again by a little, where it gave 7.03% before
  the lag. This was the third attempt at the row and the last one made here. Only the ss_hot
  fine runs at 25 ns and the ``function`` runs at ff_cold fine were repeated with 10 kOhm. The
  other figures in the tables above are for the 12 ns lag.

  With 10 kOhm the ``function`` runs at ff_cold fine give 3 pulses in both polarities
  (``build/fun4_ffcold_fine``).
  The ``tot_loop`` margin at ff_cold fine is 60.64 deg with 10 kOhm
  (``build/loop4_ffcold_fine``), against 62.43 deg with 15 kOhm and XCL and 63.7 deg without the
  lag, because the shorter lag puts its pole nearer the crossover (11.8 MHz). The ``baseline``
  run at tt POL 0 fine completes with 10 kOhm (0.82 mV, ``build/base4_tt_p0_fine``).

Blind after an overload
-----------------------

The overload record (``make record-overload``, transistor channel at tt, POL 0 coarse, 20 nA
leakage, commit bdeff88 on the records branch) sent a 380 fC hit followed by 4 fC hits. OUT
stayed high for 70.3 us and swallowed the small hits up to 60 us. The hits at 80 and 100 us came
out 58% and 34% too wide, because TOTOUT still sat 7.6 to 9.3 mV above VBL. The holder presets VI
to its no-leakage level whenever the CSA leaves its range, also after ready, so every overload
throws the leakage compensation away and the slow integrator has to find it again. The fix is to
preset only within the ready sequence and, after ready, only hold VI while the CSA is out of
range. It is not built yet and stands in ``signoff/pending`` under ``overload``. The Verilog-A
model recovers in 2.6 us on the same hits, because its holder has no preset and no hold, so it
cannot stand in for the transistors after an overload (doc/records.rst).

Baseline at the first hit
-------------------------

The model bench measures TOTOUT less VBL in the microsecond before its first hit, 20 us after
enable (``signoff sim signoff/baltot.toml model``, commit 88d807e). At ss_cold the channel sits
5.6 mV below VBL with POL 0 coarse and 2.9 mV above it with POL 1, with 20 nA leakage. The other
corners stay within 1.2 to 5.3 mV (ff_cold POL 0 fine is the largest). The ready delay ends while
the holder's slow integrator is still settling. The function and linearity rows still pass, but a
5 mV baseline moves the coarse threshold by half of its 11 mV. No row judges the baseline at the
first hit, so it stands in ``signoff/pending`` under ``settled_baseline`` until the ready sequence
waits for the holder or the hits come later.

Model parameters at the slow corners
------------------------------------

The first model bench read Cf,tot from the current of the FB ramps and the fine lag from the
spike after a 20 mV FB step. At ss_cold the slow switches stretched that spike over several ns,
which gave a lag of -11 ns and a coarse Cf,tot of 464 fF, so ``tot_gain_error_pct`` came out at
4.57% (3.76% at ss_hot). Cf,tot now comes from a 20 mV FB step with the pair saturated, where only
Cf,tot carries charge (744 fF at ss_cold), and the lag from the charge of a step at VBL less the
Cf,tot share. The same command then gave 2.12, 2.96, 3.06 and 1.59% at tt, ss_hot, ss_cold and
ff_cold (doc/model.rst).

Settled baseline at ff and 85 C
-------------------------------

The ``linearity`` bench used to put its hits 20 to 56 us after enable, while the holder's slow
integrator was still moving TOTOUT, and no row ran at ff with 85 C. A 300 us transient operating
point (20 ns steps, diagnostic deck, schematic channel with the extracted core, commit 1dc5bcf,
run folder ``build/exp/r5``) showed where TOTOUT settles with 20 nA of leakage, against VBL:

================  ====================
Corner            TOTOUT - VBL (mV)
================  ====================
tt                +1.0 to +1.2
ss_hot            -0.6 to -1.0
ss_cold           -0.5 to +0.6
ff_cold           +4.1 to +4.7
ff, 1.14 V, 85 C  -12.0 to -14.4
ff, 1.26 V, 85 C  -6.6 to -8.6
================  ====================

With VTH set 11 mV above VBL, the real threshold moved from about 6.5 to 25 mV, and the coarse
INL at 25 ns reached 3.35% at ff_cold and 9.1% at ff, 1.14 V, 85 C. The slow pair carries 4 to
5 nA a side and corrects only about 0.13 nA per mV, so any stray current into VI shows as an
offset. Device currents printed from the settled operating point (``build/exp/r6``) found three
causes.

* Gate tunnelling. The on switches XSFH (0.15/5 um) and XSH (0.3/1 um) have their gates at INR,
  that is at VDD, and put about 0.66 and 0.18 nA into VI at ff_cold (single devices at 1.26 V and
  0 C). The slow pair ran 16% out of balance to sink it.
* The open fast switch. In normal mode the fast tail is steered away, so VF sank to 1 mV, and the
  open XSF passed 2.3 nA out of VI at ff, 1.14 V, 85 C.
* The slow mirror. At ff and 85 C its diode dropped 17 mV and its cascode 64 mV, both under about
  2 UT, so X1 sat 3 mV above DM2 and the mirror copied 12% high.

The fixes went in one at a time (settled operating point as above, POL 0 coarse):

================================================  ======  =======  =======  ==========  ===========
Change                                            tt      ss_hot   ss_cold  ff_cold     ff 85 C
================================================  ======  =======  =======  ==========  ===========
as before (``build/exp/r5``)                      +1.13   -0.60    -0.49    +4.50       -13.5 / -8.0
switches on VI at 0.3/0.13 um, XFP parks VF at    -0.12   -0.64    -0.77    -0.10       -4.2 / -4.0
VR (``build/exp/r7``)
and the slow mirror at 1/25 um (``build/exp/r8``)  0.00   +0.05    -0.77    -0.01       -0.78 / -0.71
and its cascodes at 0.5/40 um (``build/exp/r9``)  +0.02   +0.10    -0.82    (stopped)   -0.31 / -0.27
================================================  ======  =======  =======  ==========  ===========

The last column gives 1.14 V and 1.26 V. With all three, 270 us of settling gave TOTOUT within
-1.03 to +0.89 mV of VBL in the 20 settings whose operating points completed over the six corners
(``build/exp/r12``). ss_cold coarse keeps the largest part, about 80 pA more in XM1 than its mirror
takes, which we did not trace.

With the baseline at VBL the coarse INL at 25 ns at ff, 1.14 V, 85 C is still 4.49% (POL 0,
``build/exp/r13``, baseline -0.31 mV). The widths step by 10 ns between 40 and 60% of full scale
and by 19 ns at the top, so that miss does not come from the threshold. It stays on the pending
list with the front's loss of gain at that corner.

The ``linearity`` bench takes a 30 us transient operating point and runs 270 us more before its
first hit, so its hits come 300 us after power-up. It prints TOTOUT - VBL before the first hit
(``baseline_mv``) and how far it moved in the 40 us before (``baseline_drift_mv``). A single 300 us
transient operating point stalled at the first time point in 4 of 24 settings with 50 ns steps
and in one of six with 20 ns steps, so the settling runs in the transient. The steps of that
bench were set again for CI's time limit (section "CI over its time limit" below). The fast and hot
corners at 1.14 and 1.26 V are sign-off corners of ``signoff/baltot.toml``, so every row runs
there.

The baseline early on is not settled yet. 30 us after power-up TOTOUT still sits up to 6.4 mV
below and 5.4 mV above VBL at ss_cold, and 8.2 mV below and 4.6 mV above at ff and 85 C
(``build/exp/r12``). The ready delay ends a few us after the CSA's boost, and the front is still
moving then, by about 4 mV at ff, 1.14 V, 85 C in the 5 us after RDY rises (``build/exp/r14``).
The slow integrator then needs about 100 us to take it up. This stands on the pending list.

CI over its time limit
----------------------

The CI run of commit 8a00476 was stopped at CI's limit of 7200 s while the channel's spec check was
still running. The two fast and hot corners had raised that check from 499 to 931 CPU minutes (117
min on 8 cores), and the planted faults and the csa_core check came after it. Most of the time went
into steps held at their bound while the channel is quiet, so a run's time grows with its
simulated time, and the settled ``linearity`` bench simulates 300 us a run.

What was tried, on the schematic channel with the extracted core (``build/exp``):

* ``linearity`` with steps up to 20, 50, 100, 200 and 500 ns (tt and ff, 1.14 V, 85 C, POL 0,
  coarse, 25 ns; ``r17``, ``r18``): the widths agreed within 0.2 ns from 20 to 200 ns, 200 ns took
  half the time of 20 ns, and with 500 ns three of four runs stopped. A 10 ns step in place of 5 ns
  in its transient operating point took another fifth off (tt, ss_cold; ``r18``).
* ``function``, ``startup``, ``modes``, ``fullscale`` and ``matching`` with steps up to 20 ns in
  place of 5 or 10 ns: at tt (``r19``) the pulses were the same, the widths within 0.9 ns and the
  levels within 0.8 mV, in a third to two thirds less time. In a whole run of those benches on the
  working tree, 2 of 24 function, 2 of 24 fullscale, 2 of 24 startup and 5 of 60 matching runs
  stopped in ngspice, during power-up or at an enable edge, where every run had completed before.
  With 10 ns in place of 5 ns, the first runs stopped too: function tt POL 0 coarse, 3 of the first
  11 fullscale runs and one of the first 4 matching runs (``r25``, ``r26``, cut short there). Those
  benches keep their steps.
* Operating points in 10 ns steps in place of 5 ns (noise, ``r21``): tt POL 1 coarse stalled in
  its transient operating point. In 20 ns steps in place of 10 ns (baseline, ``r23``): 7 of 24
  stalled. Both keep their steps.
* The noise bench's AC grid to 250 MHz in place of 1 GHz (250 kHz steps): the linear peak moved by
  at most 0.09% in the 24 settings at 10 pF, read from the raw files of a sign-off run.

The fix: the ``linearity`` bench takes its operating point in 10 ns steps and then steps up to
200 ns, and all 48 of its runs complete at the six corners (``r21_lin``, ``r24_lin_tt``), against
four stops before, so its backward-Euler stand-ins are gone from CI. Against the 20 ns bench (the
local CI run of 8a00476), the INL moved by at most 0.12 points in the 44 settings that completed
in both. The noise bench's AC run has a quarter of its points. The csa_core sign-off now runs
beside the channel's instead of after it.

The CI run of 95ad22f was stopped at the limit as well: its spec check took 6939 s there, against
6347 s in the local CI run of that commit, and the planted faults came after it. Shorter steps were
no way on (above), so the cure went at the operating points, as the design review's V5 asks. Up to
four 30 us transient operating points a run had been most of the noise, loop and baseline runs, and
the transient benches spent their first 20 us powering up in 5 ns steps.

Tried first and not kept (``build/exp``, several runs sharing the machine each time):

* Gear integration with 20 ns steps in the transient operating points of the small-signal benches
  (``c1``): slower, not faster. The tt csa_loop run took 256 s against 115 s, and the first two noise
  runs were still running after 7 min.
* ``reltol=1e-3`` in those operating points (``c2``, ``it``): the tt csa_loop run at 10 pF took
  7880 Newton iterations in place of 10826 (73 s against 98 s), but the tt blh_loop run in the fine
  range took 602 s and the tt baseline run 466 s, several times their former time.
* The modes bench started from a 25 us transient operating point, with steps of up to 20 ns in the
  transient after it (``c1``): ff_cold POL 1 coarse stopped 3.3 us after the RANGE edge.

The fix: Newton operating points from nodesets (section "Operating point of the whole channel").
The noise, csa_loop, tot_loop, blh_loop and baseline benches take them for every analysis, and the
matching, fullscale and modes benches start their transients from them, with their hits 0.5 us,
0.5 and 4.5 us, and 18 us after each mode change into it. On the files of this change (``build/exp``
``n1``, ``n2``, 8 cores shared by several runs):

* none of the 36 loop runs, 24 noise runs at 10 pF, 24 baseline runs, 60 matching runs, 24
  fullscale runs and 11 modes runs (the rest were not run there) fell back on the transient
  operating point, and none stopped;
* the 36 phase margins moved by at most 0.3 degree; the ENC of the four tt runs at 10 pF moved by at
  most 0.1 e, and the 24 runs span 664.0 to 1482.2 e, against 663.1 to 1483.6 e;
* the baseline shift from 0 to 20 nA is 0.015 to 0.086 mV in the 24 runs, against 0.07 to 1.00 mV
  from the 30 us transients, which had not settled the holder;
* the full-scale widths at tt and ss_hot moved by -12 to +6 ns, since the hits now come on the
  settled baseline, and ``tot_sigma`` is 3.06% (POL 0) and 2.73% (POL 1), against 2.84 and 2.83%.

The CI run of this change (``.ci/run`` on a fresh clone of b143df7) took 69 min, with 485 CPU
minutes in the spec check against 840 (doc/benches.rst). No run fell back on the transient
operating point or stopped, the figures of every row stayed on the same side of its limit, the
full-scale widths span 238 to 340 ns (224 to 366 ns in the run of 3db76e6), and the id_tail fault
is now caught: all 24 faulted fullscale runs complete, 12 of them over 400 ns.

The ``linearity`` bench did not take it. Started from the DC state, with its hits 41 us later, its
INL agreed with the 300 us bench within 0.15 points, but 4 of its first 30 runs stopped at a hit's
comparator edge with steps of up to 200 ns, 1 of 17 with 100 ns, and 3 of the first 23 with the
hits 1 us earlier (``n2``, ``n3_lin_a``, ``n3_lin_b``). It keeps its 30 us transient and 270 us of
settling, with which all 48 runs complete.

The fullscale bench first ended 0.5 us after its second hit; under the planted id_tail fault 8 of
24 runs then gave no complete pulse (``n4_faults``), so it ends 1 us after it, as before.

ENC at ff and 85 C
------------------

With the fast and hot corners in the sign-off run, the ENC at 10 pF came to 963 to 1132 e at
1.14 V and 1304 to 1482 e at 1.26 V (CI run of b143df7), against 1000 e. The operating points
(``build/exp/i21/op_*``, POL 0 coarse, Newton from the nodesets, schematic cells with the extracted
core) showed two causes.

* D1 sat at XREG's VGS, 83 mV at ff, 1.14 V, 85 C, under M1's saturation voltage of 141 mV, so
  M1's gm/gds fell to 4.9 (19.8 at tt). XREG's noise reaches the output through M1's gds, and it
  was 12.6% of the noise power there against 2.5 to 3.6% at tt.
* In the current buffer, XA2 ran at a VDS of 75 mV against a VDSAT of 153 mV at 1.26 V, because GQ
  is two weak-inversion VGS above VSS while VREF follows VDD/2 up. The low-voltage cascodes on NB
  (XMBIC, XMBAC, XFNIC) were left with 18 to 41 mV, because NB comes from a strong-inversion diode
  that hardly moves with temperature while the mirror's VGS falls. The buffer then held PZOUT less
  firmly. At 1.26 V its devices and the bias cell's XOCB made 49% of the noise power, and the gain
  for a 5 ns pulse fell to 10.7 mV/fC (13.2 at tt).

D1 first (old buffer, ENC at 10 pF, POL 0 coarse, ff and 85 C at 1.14 / 1.26 V):

==================================  ==============================  ===========  ==================
XREG (XDREP at its density)         D1 at tt / ff 1.14 V 85 C /     ENC (e)      result
                                    ss_cold
==================================  ==============================  ===========  ==================
512/1 um, 64 fingers (as before)    164 / 83 / 222 mV               1132 / 1482
32/1 um (``vB``)                    - / 224 / - mV                  1001 / 1406  not kept
64/1 um (``vA``)                    242 / 180 / 290 mV              999 / 1404   dead at ss_cold
64/1 um, XDREP as before (``vE``)   242 / - / 290 mV                -            dead at ss_cold
128/1 um (``vC``)                   213 / 143 / 265 mV              1005 / 1406  kept
==================================  ==============================  ===========  ==================

With D1 at 290 mV at ss_cold, POL 0, the channel never became ready. The replica that holds IN
during the boost sits at its own VDS = VGS, so it held IN above the VGS that M1 needs at the higher
VDS, the CSA railed CSAOUT at 0.54 V, and the range detector kept the ready delay in reset, so the
boost never ended. Keeping X1 where it was (``vE``) did not help, so it was not the cascode
headroom. At 128/1 um XREG runs at about M1's density and D1 sits within 10 mV of M1's VGS at every
corner.

That change still cost start-up time at ss_cold. The sign-off run of commit 7b172fc lost the
model bench there: with the replica at 4.8 um, 12.8 mV above M1's VGS at ss_cold (10.9 mV before),
CSAOUT sat near the range detector's limit through the boost, the ready delay kept restarting, and
TOTOUT was released at 17.7 us in place of 15.4 us. At the bench's first hit, 19.5 us after
enable, TOTOUT was still 13 mV under VBL, so the 10% coarse hit gave no pulse. In the start-up of
the bench's POL 0 coarse deck at ss_cold (``build/exp/i21/su_*``), the old csa_amp with the new
buffer released TOTOUT at 15.4 us and the new csa_amp with the old buffer at 17.8 us, so the cause
was D1. A replica of 4.4 um never let the channel become ready, and one of 5.3 um released TOTOUT
by 14.7 us at all six corners in both polarities (``su_w5.3_*``). The replica is now 5.3 um wide,
3 mV (tt) to 8 mV (ss_cold) above M1's VGS.

The buffer was reworked from the operating points above. The nMOS cascodes take VCN, a
stack of diodes at the cascode's and the mirror's densities, the mirror inputs became plain diodes,
the mirror devices went to half width so that SQ rose by about 50 mV, XMQ and its replica went to
1.5 um at gm/ID 13 so that GQ rose to 0.56 V at 1.26 V, the NB unit doubled in W/L for more tail
headroom, and DUMMY became two diodes near 0.6 V. Every device of the buffer that should be
saturated is (``build/exp/i21/fin_op_*``). That first cut gave 991 and 994 e at ff and 85 C, but
its current gain at 1 MHz fell to 0.936 (POL 0) and 0.967 (POL 1) at tt, against 1.005 and 0.994
before, and the ENC at tt rose from 864 to 893 e (``build/exp/i21/r_enc``). Current probes in a
copy of the cell (``probe_new_ac``) put the loss in both nMOS mirrors: a diode input takes its own
gds in its input conductance, and a cascoded copy does not, which costs about 6% at these gm/gds.
Moving XMQ back to 0.5 um (``b0``, ``b2``) did not restore the gain, and it put the ENC at 1.26 V
back over 1000 e. The nMOS copies are now drawn 5 to 9% wider, and the gain is 1.001 for either
polarity at tt (``probe_trim2_ac_p0``, ``_p1``).

The sign-off run of commit 67331ac (schematic cells with the extracted core, 8 cores) gives an ENC
of 670 to 959 e at the four corners of the limits and 801 to 972 e at ff with 85 C, and the coarse
INL at ff with 85 C is now met (at most 2.77% in every linearity run that completes). The costs:
the power at tt rose from 861 to 867 uW, ``tot_sigma`` from 3.1 and 2.7% to 3.9 and 3.3%, the
pole-zero tail at ff_cold POL 0 from under 1% to 1.14%, and ``model_agreement`` at ff_cold from
under 4.9% to 5.59%. The last two stand on the pending list. Six runs of that sign-off stop in
ngspice at a hit (section "Stops that stay with the simulator").

ToT loop margin in the fine range
---------------------------------

When the specification's lock made ``tot_stability`` run both polarities, the sign-off run of
commit 2ac00fb gave 59.92 deg at ff_cold POL 1 fine (60.44 in POL 0). The crossings had run only
the function bench; with the three loop benches added, ``tot_loop`` gave 59.16 and 58.51 deg at
tt with bcs passives in the fine range (``build/exp/i27/cross_before``). The fine range crosses
over near 11 MHz, half the coarse crossover, where the Miller zero of 80 kOhm (about 26 MHz at
tt, higher with bcs passives, whose resistor and capacitor both come out smaller) gives little
lead. POL 1 loads TOTIN with the buffer's mirrored output and loses about half a degree more.

Each attempt below was run with ``tot_loop`` at the six sign-off corners and the four crossings,
in both polarities and ranges (40 runs, ``signoff sim``, schematic channel with the extracted CSA
core, ``build/exp/i27``); the figures are the lowest of each range.

==========================================  =============  =============  =================
Change                                      fine (deg)     coarse (deg)   result
==========================================  =============  =============  =================
none (80 kOhm)                              58.51          70.15
120 kOhm in both ranges                     68.05          71.39          coarse ENC at tt
                                                                          873 to 919 e
40 kOhm more in fine, transmission gate     67.78          68.63          coarse down 1.5
40 kOhm more in fine, 1 um pMOS             67.90          69.51          kept
==========================================  =============  =============  =================

At tt with bcs passives a sweep of the single resistor gave 51.0, 54.6, 58.5, 63.0, 68.1 and 79.0
deg at 40, 60, 80, 100, 120 and 160 kOhm, and of the Miller capacitor 77.2, 65.7, 54.2 and 51.9
deg at 5, 6, 8 and 9 um sides (7 um now); a shorter lag of the pair gates (5 kOhm, 2 kOhm, no XCL)
moved the margin by at most 3 degrees. A larger zero resistor was the direct cure. With it in both
ranges, the coarse crossover rose from 20 to 26 MHz at tt and the coarse ENC from 873 to 919 e
(``noise``, tt), so the extra resistance is switched in for the fine range only. A transmission
gate across it (1 um nMOS, 2 um pMOS) cost the coarse loop 1.3 to 2.7 degrees, and 4 and 8 um
devices 4 degrees at tt, through the capacitance they add at N1 and the resistor; a single 1 um
pMOS, which N1's level of 0.66 to 0.90 V lets pass, costs at most 0.7 degree. At tt that change
gives a coarse ENC of 879 e and a fine one of 740 e (873 and 739 before), and the fine range's
supply gain peaks at +12.5 dB near 7 MHz (+13.2 dB before, ``psrr``, tt).

The sign-off run of commit 35f0129 (8 cores) gives ``tot_stability`` 69.5 to 90.5 deg over the six
corners, both polarities and both ranges, the lowest at ff_cold coarse (70.2 deg fine there), and
the crossings give 67.9 deg at tt with bcs passives. No listed miss moved by more than a tenth: the
coarse ``threshold_sigma`` at ff with 85 C went from 4.92 to 4.90 and the fine one from 2.71 to
2.78, ``model_agreement`` at ff_cold from 5.59 to 5.75%, and ``pz_tail`` did not move. The run
stopped twelve runs in ngspice where the run of commit 2ac00fb stopped six (section "Stops that
stay with the simulator").
