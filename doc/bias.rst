Bias
====

The bias cell is a weak-inversion beta multiplier with an rppd resistor. XMN2 is eight units
of XMN1 and XRC sets the branch current to n UT ln 8 / R, about 1 uA, so the transconductance of
a weak-inversion device biased from it depends on R alone. A 2 uA copy feeds the nMOS
reference XMNREF, and every constant-gm sink is a number of 0.4u/4u fingers of the same device,
one finger a microampere. The sinks see their gate through a pass gate that EN opens. While EN
is low the gate line is held at VSS, and only IBSTB, which hangs on the reference itself, stays
on.

I_d comes from its own reference. XMPID copies 1.4 uA of the PTAT core current into XMNID,
and a VGS/R loop (XCA, XCB, XRCT) adds about 1.5 uA set by the source-gate voltage of a
weak-inversion pMOS across a second rppd. The first part rises and the second falls with
temperature, and both scale with 1/R. The PTAT part is larger than a flat IBID would need,
so IBID rises by about 8% from 0 to 85 C. That offsets the full-scale ToT width, which grows
when hot (ToT stage page, section Design).

The start-up device XSK pulls the mirror gate down whenever XSN sees no current in the core.
It costs about 0.1 uA through the long pull-up XSP.

The ready delay is about 80 nA from the core into a 1 pF MIM capacitor, read by a Schmitt
trigger. The capacitor is emptied while EN is low and for about 35 ns after any edge of POL or
RANGE. Each pin is compared with a copy of itself delayed by 50 kOhm and 1 pF in a
transistor XOR. At DC the capacitor charges to VDD, so an operating point with EN high comes
out ready.

BOOST is high for the first half of the ready ramp, until an inverter with a low threshold (about
0.35 V) on the timing capacitor flips. INR tells the baseline holder to hold its integrator. It
is low while the range detector sees the CSA feedback pair steered out of its range and also
while BOOST is high, because the boosted CSA leaves more offset on PZOUT than the holder can take.

Ports
-----

====== ========= ====================================================================
Port   Direction Use
====== ========= ====================================================================
EN     in        chip pin through 1 kOhm, high is on
POL    in        edge restarts the ready delay
RANGE  in        edge restarts the ready delay
ENI    out       EN buffered
ENIB   out       EN inverted
RDY    out       high once ready
RDYB   out       RDY inverted
BOOST  out       high in the first half of the ready delay
INR    out       low while the CSA is out of range or boosted
IB...  out       nMOS sinks, see the table below
====== ========= ====================================================================

Device sizes and operating points (tt)
--------------------------------------

======== ============== ======== ====== ============================
Device   W/L (um)       I (uA)   gm/ID  Role
======== ============== ======== ====== ============================
XMP1/2   2/4            0.96     8.8    core mirror
XMN1     4/2            0.96     22     core, 1 unit
XMN2     32/2, 8 fingers 0.96    30     core, 8 units
XRC      rppd 0.5/161   0.96            84 kOhm
XMNREF   0.8/4, 2 fingers 1.92   7.9    sink reference
sinks    0.4/4 a finger 0.99 a finger 7.8 VDS 0.63 to 0.65 V
XMPID    3/4            1.38     8.9    PTAT part of I_d
XCA      5/2            0.52     20     VSG reference
XCB      10/1           1.51     21     CTAT follower
XRCT     rppd 0.5/500   1.51            260 kOhm
XMNID    1/4            2.94     7.3    I_d reference
======== ============== ======== ====== ============================

Results
-------

Schematic simulations of the block testbenches of the first cut (op, temp and tran; not kept in the repository), with
every sink loaded by a diode-connected pMOS at gm/ID 8.

====================== ======= ======= ======= =======
Figure                 tt      ss_hot  ss_cold ff_cold
====================== ======= ======= ======= =======
IBAMP, IBOTA (uA)      9.86    9.94    7.57    10.72
IBCB, IBCMP (uA)       4.93    4.98    3.79    5.36
IBFB, IBSTB, IBBLH     0.99    1.00    0.76    1.08
IBID (uA), first cut   2.31    2.14    2.14    2.49
own current, on (uA)   6.7     6.6     5.5     7.2
standby with IBSTB (uA) 5.8    5.7     4.9     6.2
ready after EN (us)    9.9     10.5    14.0    8.2
ready after POL (us)   9.9     10.6    14.0    8.2
ready after ramp end   5.2     6.0     9.9     3.0
====================== ======= ======= ======= =======

With the present XMPID and XRCT, a testbench of the bias cell alone (not kept, IBID into a
diode of four XPD units, transient operating point) gives IBID = 2.94 uA at tt, 2.60 uA at ss
and 0 C, 2.80 uA at ss and 85 C, 3.16 uA at ff and 0 C, and 2.87 to 3.10 uA at tt from 0 to
85 C. The other rows of the table are the first cut's.

The constant-gm currents follow T/R, so they are 24% low at ss_cold, as intended for
constant transconductance. The core has started on every 10 us supply ramp by the end of the
ramp, and IBID reaches 90% of its value between 6.2 and 9.2 us.

The ready delay starts when the core starts, part way up the ramp, so measured from the end
of a 10 us ramp it is shorter than after EN (3.0 us at ff_cold).

Start-up with EN held high is shown for a supply ramp of 10 us (the startup bench, every corner,
both polarities and ranges). A 200 us ramp fails in the fine range. In diagnostic runs of the
startup sequence with a 200 us ramp (schematic channel with the extracted CSA core, fine range,
10 pF, 20 nA, a 10% hit 60 us after the ramp; not kept), POL 1 gives a false pulse while the supply
is still coming up: 0.5 us long near 144 us (VDD 0.86 V) at tt and 8.2 us long from 127 us at
ff_cold. At ss_hot, POL 1, TOTOUT still sits 78 mV under VBL 60 us after the ramp and the 10% hit
gives no pulse. POL 0 gave no false pulse and answered the hit at tt, ss_hot and ff_cold. With a
supply slower than 10 us, EN has to come up after the supply; start-up from EN on a settled supply
is what the function bench runs.

Design notes
------------

A first start-up pull-up of 0.15/20 drew 0.29 uA. It was made 50 um long.
