tot_stage
=========

The ToT stage integrates the hit charge on Cf,tot and removes it again at the constant
current I_d, so the time TOTOUT spends above the threshold is G·Q/I_d plus a constant.

Design
------

A two-stage Miller OTA holds TOTIN at VREF (0.53 to 0.59 V over the corners, from a
pMOS/nMOS diode stack filtered by 2 pF). The output stage is class AB: XMO is driven by
the first stage, and the sink XMON follows N1 through a 0.5 pF capacitor above about
4 MHz while a replica sets its standing current of 28 uA.

The feedback is four identical slices. Each has a 175 fF Cf unit from FB to TOTIN, a
750 fF C_in unit from TOTIN to VSS, a Krummenacher pMOS pair (10 um by 4 um per device,
gates at FB and VBL, tail of two I_d/4 units) and an I_d/4 sink at TOTIN. The drain of
the VBL-gated device feeds TOTIN, so the pair pushes up to I_d/4 net into TOTIN per slice
once FB is well above VBL. RANGE = 1 disconnects the Cf and C_in units of slices 1 to 3,
shorts their Cf and empties their C_in, turns their sinks off and steers their pairs into
VSS. Both ranges then have the same time constant and the same feedback factor.

The pair bodies are tied to VDD. With the body at the tail node, the FB-side gate
capacitance took its charge from the tail and made the discharge 30 % slower than I_d.

In the top level FB and TOTOUT are one net. The baseline is held by the baseline holder;
without it TOTOUT rests at VBL plus the pair offset (a few mV).

Ports
-----

=====  ====================================================
Port   Use
=====  ====================================================
TOTIN  OTA input and virtual ground, VREF (0.56 V at tt)
TOTOUT OTA output, VBL at rest, clips near VDD
FB     pair gates and Cf top plates, joined to TOTOUT
VBL    baseline reference, 0.35 V
RANGE  0 coarse (four slices), 1 fine (one slice)
IBOTA  10 uA sunk by bias
IBID   I_d = 2.3 uA sunk by bias
=====  ====================================================

Results
-------

Schematic, ngspice, from the block testbenches of the first cut (not kept in the repository). Hits are ideal currents drawn out
of TOTIN (charge 20·Q, 10 % to 100 % of full scale), TOTOUT's baseline is trimmed with an
ideal DC current into TOTIN, and TOTOUT carries two 40 um² pMOS gates and 20 fF.

=============================  ===========  ===========  ===========  ===========
Figure                         tt           ss_cold      ss_hot       ff_cold
=============================  ===========  ===========  ===========  ===========
loop phase margin, coarse      63.2°        68.0°        64.5°        62.1°
loop phase margin, fine        65.6°        69.1°        66.7°        64.3°
INL coarse, tauc 5 / 25 ns     1.5 / 1.8 %  1.2 / 1.9 %  1.1 / 1.4 %  1.7 / 2.0 %
INL fine, tauc 5 / 25 ns       1.7 / 1.0 %  1.7 / 1.2 %  1.8 / 1.2 %  1.7 / 0.7 %
full-scale width coarse        373 ns       380 ns       394 ns       364 ns
full-scale width fine          351 ns       354 ns       363 ns       343 ns
supply current                 60.6 uA      57.4 uA      58.4 uA      63.9 uA
=============================  ===========  ===========  ===========  ===========

At 1.2 times coarse full scale and tauc = 5 ns TOTIN dips by 137 mV at ff_cold (bcs caps).

Design failures met on the way
------------------------------

* Switching the idle tails off left their tail nodes floating. FB kicked them up and the
  VBL-gated devices dumped the charge into TOTIN, so fine widths came out 35 % short.
* A plain Miller stage left the output pole near 180 Mrad/s because the N1 node was
  larger than Cc, and the loop had 55° at tt. A larger first-stage current, a larger Cc,
  shorter output devices and the class-AB sink brought it above 60°.

Rework in progress
------------------

A first rework of the stage was made in block and channel runs at tt on a separate branch and is
not yet part of the channel here. It found that the pair's knee is 105 mV (gm/ID 19) instead of
the planned 72 mV, which makes tau_K about 32 ns and puts some 80 ns of constant width on top of
G·Q/I_d. It raised I_d from 2.29 to 2.72 uA and moved the ToT loop break to the OTA's input gate,
where Cf,tot, the pairs and the holder all lie in the loop. Its schematic figures at tt were:

===================================  ===========================================
Figure                               Rework at tt (schematic, channel runs)
===================================  ===========================================
full-scale width, coarse / fine      330 to 332 ns / 313 to 314 ns
width at ss_hot / ss_cold, coarse    392 ns / 360 ns
INL at 5 ns, coarse / fine POL 0     2.08% / 1.49%
INL at 25 ns, coarse / fine POL 0    2.75% / 4.74%
ToT loop margin, coarse              62.2 deg at 17.6 MHz
===================================  ===========================================

The fine INL at 25 ns stays above 3% because a shorter fine tau_K (130 fF units, 0.69 to 2.10%)
left the fine loop with only 50 deg, and the OTA's second pole sets that limit. The old probe
between TOTOUT and FB read +160 deg because that break opened the OTA's own Cf loop and left two
integrations in the return ratio.
