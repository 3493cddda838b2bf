tot_stage
=========

The ToT stage integrates the hit charge on Cf,tot and removes it again at the constant
current I_d, so the time TOTOUT spends above the threshold is G·Q/I_d plus a constant.

Design
------

A two-stage Miller OTA holds TOTIN at VREF. Its inverting input is the gate of XM1, which
has its own port SENSE. In the channel SENSE and TOTIN are one net, and the ToT loop bench
breaks the loop there (see Results). The output stage is class AB: XMO is driven by the
first stage, and the sink XMON follows N1 through a 0.5 pF capacitor above about 4 MHz while
a replica sets its standing current of 28 uA. The Miller zero resistor XRZ is 80 kOhm. That
puts the zero near the output pole, and with 175 fF in every slice the loop gained 21 degrees
at tt over the 2 kOhm that only moved the zero into the left half plane.

In the fine range XRZF adds 40 kOhm in series. The fine loop crosses over near 11 MHz, about half
the coarse crossover, because one slice's Cf over its C_in and the parasitics at TOTIN is a smaller
feedback factor; POL 1 loads TOTIN with the current buffer's mirrored output as well, which costs it
about half a degree. The zero of 80 kOhm alone, near 26 MHz at tt and higher with bcs passives,
gives little lead there: 58.5 degrees at tt with bcs passives in POL 1 and 59.9 at ff_cold. With 120
kOhm the zero sits near 18 MHz. A 1 um pMOS (XZP) shorts XRZF in coarse; N1 sits at 0.66 to 0.90 V
over the six sign-off corners, so the pMOS alone passes it. A transmission gate or a wider pMOS adds
capacitance at N1 and costs the coarse loop 1 to 3 degrees. One 120 kOhm resistor in both ranges
gives the same fine margin, but it raises the coarse crossover from 20 to 26 MHz at tt and the
coarse ENC there from 873 to 919 e (``tot_loop`` and ``noise`` with ``signoff sim``, schematic
channel with the extracted CSA core).

VREF is an nMOS diode (XRFN, 0.3/4 um) fed with 1.6 uA from a copy of an IBOTA unit and
filtered by 2 pF. It is 0.58 V at tt and does not follow VDD. The earlier pMOS/nMOS diode stack
put VREF near VDD/2, and every millivolt of supply on TOTIN came out at TOTOUT multiplied by
the ratio of C_in to Cf. The 1.6 uA is more than the noise filter needs, because with 0.8 uA
the 2 pF charged so slowly at power-up that TOTIN sat near VSS for microseconds (see the
failures below).

The feedback is four slices. Each has a Cf unit from FB to TOTIN (130 fF in slice 0,
175 fF in slices 1 to 3), a 750 fF C_in unit from TOTIN to VSS, a Krummenacher pMOS pair
(10 um by 4 um per device, gates at FB and VBL, tail of two I_d/4 units) and an I_d/4 sink
at TOTIN. The drain of
the VBL-gated device feeds TOTIN, so the pair pushes up to I_d/4 net into TOTIN per slice
once FB is well above VBL. RANGE = 1 disconnects the Cf and C_in units of slices 1 to 3,
shorts their Cf and empties their C_in, turns their sinks off and steers their pairs into
VSS. The four sinks share one mirror diode (XPS1 into XND1).

The smaller Cf unit of slice 0 gives the fine range a tau_K about a quarter shorter than the
coarse range's, so that a 10% hit with tauc = 25 ns saturates the pair sooner and its width
comes closer to the line. With 130 fF in every slice the coarse INL at 25 ns rose to 3.9%,
which is why slices 1 to 3 keep 175 fF. The two ranges therefore no longer share exactly the
same time constant and feedback factor (coarse Cf,tot is 655 fF).

I_d is 2.94 uA at tt. The bias cell gives it a larger PTAT share than a flat reference would
need (2.60 uA at ss and 0 C, 2.80 uA at ss and 85 C and 3.16 uA at ff and 0 C in a testbench of
the bias cell alone), because the
full-scale width at ss came out 105 ns longer hot than cold with a flat I_d. The pair knee is
105 mV (gm/ID 19), not the 72 mV of the plan. That makes tau_K about 32 ns with 175 fF and adds a constant
width on top of G·Q/I_d, which is why I_d sits above the 2.3 uA of the plan.

In the fine range the FB-side gates of the pairs (node FBL) follow TOTOUT through 10 kOhm
(XRL). With the gate capacitance of the four FB-side devices (about 0.6 pF) and a 200 fF MIM
capacitor (XCL), FBL lags TOTOUT by about 8 ns, a figure scaled from the 9.3 ns measured with
15 kOhm and no XCL (tt, POL 1, diagnostic deck). The lag must stay short, because behind it the pair
keeps discharging after TOTOUT has come down, which we take to drive TOTOUT under VBL and let it
rebound. With 15 kOhm and XCL (about 12 ns) the rebound after a full-scale fine pulse crossed
the threshold again at ff_cold and gave a fourth pulse in the ``function`` bench.

A 10% fine hit at tauc = 25 ns brings its charge in at about the pair's full current I_d/4, so
without the lag the pair tracked the input current and TOTOUT peaked at only 1.5 times the 28 mV
threshold. The pulse then started late and ended early, and at tt POL 1 it came out 50 ns wide
against 94 ns at 20%. With the lag the charge first collects on Cf and the pair discharges it
afterwards, mostly in its constant-current region. The lag also costs some linearity at
tauc = 5 ns and in coarse, so a pass gate (XLN, XLP) shorts XRL when RANGE is 0. The lag sits
outside the OTA's own loop, and at the ToT loop crossover the Cf path dominates the pair's
current, so the margin moves little.

XCL is there for the simulator. Without it two ``baseline`` runs in the fine range stopped in
their transient operating point with 'timestep too small' at node vbl, and with it they ran
through. We expect it acts as the gate loads on the comparator's node C and on the bias cell's
slow nodes do, by bounding the swing of FBL within one time step.

The pair bodies are tied to VDD. With the body at the tail node, the FB-side gate
capacitance took its charge from the tail and made the discharge 30 % slower than I_d.

In the top level FB and TOTOUT are one net. The baseline is held by the baseline holder;
without it TOTOUT rests at VBL plus the pair offset (a few mV).

Ports
-----

======  ====================================================
Port    Use
======  ====================================================
TOTIN   node of Cf, C_in and the pairs, VREF at rest
SENSE   OTA inverting input (gate of XM1), joined to TOTIN
TOTOUT  OTA output, VBL at rest, clips near VDD
FB      pair gates and Cf top plates, joined to TOTOUT
VBL     baseline reference, 0.35 V
RANGE   0 coarse (four slices), 1 fine (one slice)
IBOTA   10 uA sunk by bias
IBID    I_d = 2.94 uA at tt, sunk by bias
======  ====================================================

Results
-------

Every figure below is from ``signoff run signoff/baltot.toml`` on commit 35f0129 (8 cores), on the
schematic channel with the extracted CSA core. The loop margin is read at SENSE, with TOTIN as the
driver side, from Newton's operating point started from the nodesets, and the run is refused when
the levels it prints show a dead channel. Margins are the lower of the two polarities; widths are
in ns, the longer of the hits at tauc = 5 and 25 ns (``fullscale``).

=================================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                             tt           ss_hot       ss_cold      ff_cold      ff_hot_low   ff_hot_high
=================================  ===========  ===========  ===========  ===========  ===========  ===========
loop phase margin, coarse          74.5°        81.0°        83.7°        69.5°        73.0°        72.8°
loop phase margin, fine            77.4°        84.1°        89.9°        70.2°        71.6°        73.2°
crossover, coarse / fine (MHz)     20.8 / 10.9  17.1 / 9.4   22.8 / 11.1  24.3 / 12.2  20.9 / 11.1  22.1 / 11.5
full-scale width coarse, POL 0/1   296 / 297    325 / 329    333 / 338    272 / 271    261 / 264    254 / 256
full-scale width fine, POL 0/1     280 / 281    302 / 306    315 / 319    261 / 260    243 / 246    238 / 239
=================================  ===========  ===========  ===========  ===========  ===========  ===========

The crossings (sf, fs, tt with wcs and with bcs passives) give 70.5 to 77.9 deg coarse and 67.9
to 86.8 deg fine, the lowest at tt with bcs passives (Crossings).

The INL at tt, from the ``linearity`` bench (ten hits from 10% to 100% of full scale, 300 us after
power-up, so that the holder has settled), in the same run:

==============  ==============  ===============
Range, POL      tauc = 5 ns     tauc = 25 ns
==============  ==============  ===============
coarse, 0       1.87%           2.62%
coarse, 1       2.01%           2.60%
fine, 0         stopped         1.92%
fine, 1         stopped         1.88%
==============  ==============  ===============

The two fine runs at 5 ns stop in ngspice at a hit, like six more of the 48 runs; their
backward-Euler stand-ins are on the pending list (Design failures at channel level, "Stops that
stay with the simulator"). The 40 runs that complete give 0.99 to 2.78%, ff with 85 C included,
the highest at ff_cold coarse POL 1 at 25 ns.

The lag has a cost in noise. It raised the fine gain to TOTOUT from about 55 to 70 mV/fC at tt,
and the fixed 28 mV threshold sits at only 3.04 to 4.38 sigma at the four corners of the limits and
2.78 to 2.96 at ff with 85 C (noise budget page).

The ``noise`` bench at tt (10 pF, 20 nA), in the same run, gives an ENC of 879 e in coarse POL 0,
849 e in coarse POL 1, 740 e in fine POL 0 and 709 e in fine POL 1. In coarse POL 0 the ToT stage
makes 32% of the output noise power, most of it in the OTA's first stage (XL2, XM1, XM2 and XL1 at
5.8 to 7.5% each), and VREF is not among the top contributors.

Design failures met on the way
------------------------------

* Switching the idle tails off left their tail nodes floating. FB kicked them up and the
  VBL-gated devices dumped the charge into TOTIN, so fine widths came out 35 % short.
* A plain Miller stage left the output pole near 180 Mrad/s because the N1 node was
  larger than Cc, and the loop had 55° at tt. A larger first-stage current, a larger Cc,
  shorter output devices and the class-AB sink brought it above 60°.
* The first loop probe sat between TOTOUT and FB. That break opens the OTA's own Cf loop as well,
  and the return ratio held two integrations (+150 to +160 deg, not a margin). The probe now sits
  at SENSE, where Cf,tot, the pairs and the holder all stay in the loop.
* A higher gm/ID in the slice 0 pair (32/2 um) and a smaller slice 0 Cf (100 fF) were tried
  against the fine low end before the lag. The first lost the 10% hit and the second helped
  little. Both are under "tot_inl: the low end of the fine range at 25 ns" in Design failures
  at channel level.
* More failures of the rework, with the figure of each attempt, are listed under "ToT stage
  rework" in Design failures at channel level.
