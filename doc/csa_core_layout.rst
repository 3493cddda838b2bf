csa_core layout
===============

The core is drawn by ``layout/csa_core.py``, a KLayout script that places the kit's PCells (library
SG13_dev) and draws the wiring between them. ``make layout`` runs it and writes
``build/gds/csa_core.gds``, which is not committed. The cell is 153 um by 136 um (20823 um²).

.. image:: csa_core_layout.png
   :width: 600

The picture is KLayout's view of the GDS with the kit's layer properties, saved at 900 by 820
pixels. After a change to the script we make it again with ``klayout -zz -r`` on this macro:

.. code-block:: python

   import os
   import pya
   view = pya.LayoutView()
   view.load_layout("build/gds/csa_core.gds", True)
   view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
   view.max_hier()
   view.set_config("background-color", "#ffffff")
   view.set_config("grid-visible", "false")
   view.zoom_fit()
   view.save_image("doc/csa_core_layout.png", 900, 820)

Floorplan
---------

The MIM array takes the upper left of the cell and the 2 pF shunt XCPZS sits to its right. Below the
array run two Metal3 rails, VSS and PZOUT. The input device M1 is placed under the array on the left,
and the two mirror rows with the cascode XRXCAS on the right. The pMOS row lies in one NWell with its
VDD tap row along the top, and the nMOS row has its VSS tap row along the bottom, so the drains of both
rows face each other across the gap where IN, PZOUT and RXSINKD are joined.

Every port is labelled on metal in the top cell.

========  ==========  =========================================================
Port      Layer       Where
========  ==========  =========================================================
IN        Metal4      drop from the Cf units to the gate bar of M1
D1        Metal1      drain bus along the top of M1
CSAOUT    TopMetal2   strap from the array's top plates, below the array
PZOUT     Metal3      rail under the array
MIRP      Metal2      gate bus of the pMOS row
MIRN      Metal2      gate bus of the nMOS row
CASN      Metal2      gate of XRXCAS
VDD       Metal1      tap row of the pMOS well
VSS       Metal3      rail under the array
========  ==========  =========================================================

Matching
--------

Cf and Cpz are built from one 7 um by 7 um cap_cmim unit on a 9 um pitch. ``CF_UNITS`` and
``CPZ_UNITS`` at the top of the script set the counts, so the ratio Cpz/Cf is a count and a change of
count is one edit. Cpz also has one trim unit, 7 um wide and ``TRIM_LENGTH`` (5.4 um) high, which is
0.77 of a unit. The script sizes the inner array from the sum (10 by 9 for 83 spots) and fills it
in order of distance from the centre, taking each spot together with its mirror through the centre.
The four Cf units therefore sit in the middle with their centroid on the array's centre, and the 78
Cpz units keep the same centroid. The trim takes the next spot, on the lower left edge of the inner
array, and its mirror stays a dummy, which moves the centroid of Cpz by about 0.5 um. The other
spare spots land on the edge of the inner array. A ring of dummy units surrounds it. The trim joins
its right-hand neighbour only, because its plates end short of the bridge to the unit above. The top
plates of Cf and Cpz (CSAOUT) are joined on TopMetal1, and the bottom plates on Metal5 within each
net. The dummies have both plates on VSS,
shorted by TopVia1 in the gaps between them, so that LVS drops them.

M1 is one PCell of 60 fingers (20 um each, L = 0.6 um) with its sources and drains interdigitated.
A dummy finger at each end shares the outer source diffusion at the finger pitch, and its gate, drain
and source are tied to VSS. The gate is contacted along one poly bar under the fingers. The
sources go up to three Metal2 bands through Via1 and the drains to a Metal1 bus at the top. Only the
source strips are widened for Via1. The drain strips stay at the PCell's 0.16 um to keep the D1 to IN
coupling down (30.7 fF with wide drain strips, 27.9 fF as drawn).

Each mirror row holds 23 unit devices on a 2 um pitch in the order dummy, ten Rx units, the Rf unit,
ten Rx units, dummy. The Rf unit sits on the row's centre and the Rx units are symmetric about it, so
both have the same centroid. The pMOS row holds XRFSRC and XRXSRC1 to XRXSRC20, the nMOS row XRFSNK
and XRXSNK1 to XRXSNK20. The dummies are tied off to their row's supply. The two Rf drains are joined
by one Metal1 line between the rows and taken to the IN drop on Metal3.

Every nMOS diffusion is within 15 um of a VSS tap, against the 20 um of LU.b.

Sign-off
--------

The run below is ``signoff run signoff/csa_core.toml -j 2`` on the tree at commit 2bcf0cf with this
layout. Its folder is ``build/signoff/csa_core/``. It ends with SIGNOFF PASS. DRC took 117 s on a
fresh run and the eight pz runs about 460 s on two cores.

==============  =========================================================================
Check           Result
==============  =========================================================================
drc             no violation in the kit's KLayout deck (density and antenna rules not run)
lvs             128 devices and 9 ports match
pex             500 fF of wiring capacitance, no resistance (parasitics "c")
faults          cpz_unit caught by lvs (Cpz area 3860 um² in the schematic, 3811 um² drawn)
spec            pz_tail_core met, worst 0.926% at ss_hot POL 1, see below
==============  =========================================================================

The largest wiring capacitances of the extraction are these.

==================  ========  ===========================================================
Nets                C (fF)    Likely source
==================  ========  ===========================================================
IN to VSS           127       gate bar, Metal4 drop and the Metal3 run to the Rf drains
PZOUT to VSS        87        Cpz bottom plates, in parallel with the 2 pF shunt
CSAOUT to PZOUT     78        fringe of the Cpz units, 1.3% of Cpz
D1 to VSS           71        M1 drain strips beside the source strips
CSAOUT to VSS       30        TopMetal2 strap and the bridges over the dummy ring
D1 to IN            28        M1 drain strips beside the poly fingers
IN to PZOUT         8.2       Cf bottom plates beside the Cpz plates, and the IN drop
CSAOUT to IN        4.4       fringe of the Cf units, 1.5% of Cf
==================  ========  ===========================================================

Pole-zero tail on the extracted core
------------------------------------

The row ``pz_tail_core`` runs ``benches/pz.spice`` with the extracted core and the other cells from
their schematics (``[spice] include``). Its limit is the project's 1%. The schematic column is the
same configuration with ``signoff sim signoff/csa_core.toml pz --schematic``. Both use the tree at
commit 2bcf0cf. The sign is positive when the tail has the sign of the pulse, and the row judges the
magnitude.

=========  ========  ==============  ==============
Corner     POL       Extracted (%)   Schematic (%)
=========  ========  ==============  ==============
tt         0         -0.354          -0.576
tt         1         -0.229          -0.440
ss_hot     0         +0.564          +0.235
ss_hot     1         +0.926          +0.616
ss_cold    0         +0.562          +0.295
ss_cold    1         +0.677          +0.421
ff_cold    0         -0.925          -1.120
ff_cold    1         -0.792          -0.974
=========  ========  ==============  ==============

The extraction raises the tail by 0.2 to 0.3 points at every corner. The fringe of the units grows
Cf by 1.5% (4.4 fF) and Cpz by 1.3% (78 fF), which lowers Cpz/Cf by 0.2%, and the Cpz trim is set on
the extracted core. The csa_core page explains the trim (section Pole-zero cancellation).

Channel on the extracted core
-----------------------------

A copy of ``signoff/baltot.toml`` with a layout key for csa_core (``build/layout_try/baltot.toml``)
ran at tt. design/baltot.spice still carries the estimated wire loads on IN, D1 and PZOUT, so
those nets carry both the estimate and the extraction in these runs.

==========================  ===========================  ===========  ============
Bench                       Figure                       Extracted    Schematic
==========================  ===========================  ===========  ============
pz, POL 0                   tail_pct                     0.435%       3.30% (a)
pz, POL 1                   tail_pct                     0.588%       0.386%
function, POL 0 RANGE 0     pulses                       3            3
function, POL 0 RANGE 0     overshoot_mv                 398          0.33
==========================  ===========================  ===========  ============

Failures met
------------

The first DRC run gave 223 V3.b1 and 170 V4.b1 errors. Via arrays of more than 3 by 3 need 0.29 um
between cuts, not the 0.22 um of a single row. The script now widens the space in such arrays.

In the function bench, PZOUT went 398 mV under VSS at 0.6 us with the extracted core, which fails
the rail_overshoot row. The cause is the standby operating point before EN rises. On the extracted
netlist ngspice converged by source stepping with CSAOUT at 1.19 V, and on the schematic it fell back
to the transient operating point with CSAOUT at 0.05 V. When EN rises at 0.5 us, CSAOUT falls by 1.2 V
and Cpz pulls PZOUT under ground. From 1 us on, the two runs agree within a few mV. CSAOUT therefore
has more than one DC state in standby, and the fix belongs to the schematic (a defined CSAOUT level
while disabled, or a nodeset), not to the layout.
