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
a replica sets its standing current of 28 uA. The Miller zero resistor XRZ is 40 kOhm. That
puts the zero near the output pole, and the loop gains about 11 degrees over the 2 kOhm that
only moved the zero into the left half plane.

VREF is an nMOS diode (XRFN, 0.3/4 um) fed with 1.6 uA from a copy of an IBOTA unit and
filtered by 2 pF. It is 0.58 V at tt and does not follow VDD. The earlier pMOS/nMOS diode stack
put VREF near VDD/2, and every millivolt of supply on TOTIN came out at TOTOUT multiplied by
the ratio of C_in to Cf. The 1.6 uA is more than the noise filter needs, because with 0.8 uA
the 2 pF charged so slowly at power-up that TOTIN sat near VSS for microseconds (see the
failures below).

The feedback is four identical slices. Each has a 175 fF Cf unit from FB to TOTIN, a
750 fF C_in unit from TOTIN to VSS, a Krummenacher pMOS pair (10 um by 4 um per device,
gates at FB and VBL, tail of two I_d/4 units) and an I_d/4 sink at TOTIN. The drain of
the VBL-gated device feeds TOTIN, so the pair pushes up to I_d/4 net into TOTIN per slice
once FB is well above VBL. RANGE = 1 disconnects the Cf and C_in units of slices 1 to 3,
shorts their Cf and empties their C_in, turns their sinks off and steers their pairs into
VSS. Both ranges then have the same time constant and the same feedback factor. The four
sinks share one mirror diode (XPS1 into XND1).

I_d is 2.94 uA at tt. The bias cell gives it a larger PTAT share than a flat reference would
need (2.60 uA at ss and 0 C, 2.80 uA at ss and 85 C, 3.16 uA at ff and 0 C), because the
full-scale width at ss came out 105 ns longer hot than cold with a flat I_d. The pair knee is
105 mV (gm/ID 19), not the 72 mV of the plan. That makes tau_K about 32 ns and adds a constant
width on top of G·Q/I_d, which is why I_d sits above the 2.3 uA of the plan.

The pair bodies are tied to VDD. With the body at the tail node, the FB-side gate
capacitance took its charge from the tail and made the discharge 30 % slower than I_d.

In the top level FB and TOTOUT are one net. The baseline is held by the baseline holder;
without it TOTOUT rests at VBL plus the pair offset (a few mV).

Ports
-----

=====  ====================================================
Port   Use
=====  ====================================================
TOTIN  node of Cf, C_in and the pairs, VREF at rest
SENSE  OTA inverting input (gate of XM1), joined to TOTIN
TOTOUT OTA output, VBL at rest, clips near VDD
FB     pair gates and Cf top plates, joined to TOTOUT
VBL    baseline reference, 0.35 V
RANGE  0 coarse (four slices), 1 fine (one slice)
IBOTA  10 uA sunk by bias
IBID   I_d = 2.94 uA at tt, sunk by bias
=====  ====================================================

Results
-------

Every figure below is from ``signoff sim signoff/baltot.toml`` on the schematic channel with the
extracted CSA core, on commit @COMMIT@ unless noted.

@RESULTS@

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
* More failures of the rework, with the figure of each attempt, are listed under "ToT stage
  rework" in Design failures at channel level.
