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
