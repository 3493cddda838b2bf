Verilog-A model
===============

``model/baltot.va`` is a continuous-time model of the whole channel with the pins of ``baltot``
(IN, OUT, VTH, VBL, POL, RANGE, EN, VDD, VSS). ``make model`` compiles it with OpenVAF into
``build/model/baltot.osdi``. It uses ddt, tanh and exp with internal nodes only, because OpenVAF
compiles cross, timer, transition, idtmod and absdelay but gives wrong results with them.

Equations
---------

The CSA is M1's transconductance gm1 into an output node loaded by ``csa_load``, with Cf from IN to
that node and the Rf copy returning (V_csa - V_rest)/Rf into IN. The pole-zero output is G times the
Cf and Rf currents, G·(Cf dV_csa/dt + (V_csa - V_rest)/Rf), which is exactly -G times the strip
current when IN holds still. It passes one pole (``tau_buffer``) and POL then picks the sign that
makes TOTOUT rise, so a hit of the wrong sign drives TOTOUT down and gives no pulse.

The ToT stage is an OTA with one pole (``ota_gain``, ``ota_gbw``) holding TOTIN, Cf,tot from TOTOUT
to TOTIN and C_in from TOTIN to ground. The Krummenacher pair returns
I_d·tanh((V_FB - VBL)/knee) into TOTIN, where knee stands for 2nUT and V_FB follows TOTOUT through
the fine range's lag. TOTOUT clips between ``totout_floor`` above VSS and ``totout_headroom`` below
VDD. The OTA's own state is pulled back to the clip level, so it does not wind up, and the charge
that the clipped OTA cannot take sits on C_in until the pair has removed it. With the pair
saturated the width is G·Q/I_d plus a constant.

The baseline holder integrates blh_tail·tanh((TOTOUT - VBL)/blh_knee) on blh_cap, so its slew is
blh_tail/blh_cap, and sinks blh_gout times that voltage from TOTIN. The comparator is a decision
node d between -1 and 1 that follows tanh(10·x/(h/2)) with x = TOTOUT - VTH - offset + d·h/2 and
the time constant ``cmp_delay``, which gives a hysteresis h. OUT is VDD·EN·(1 + d)/2 through
1 kOhm. RANGE switches I_d, knee, Cf,tot, C_in and the lag, and EN holds OUT low and stops the
signal current.

Parameters
----------

The command bench ``model`` (``tools/model_bench.py``) takes the parameters from block runs at the
corner through the sign-off header and netlist, and writes them to ``model_parameters.txt`` in its
run folder.

==================  =========================================================  ==============
Parameter           Block run                                                  tt value
==================  =========================================================  ==============
gain (G)            csa_core, csa_feedback, csa_amp, current_buffer and bias,  19.86 / 20.00
                    TOTIN held at 0.58 V: charge into TOTIN over a 19 fC hit
                    (POL 0 / 1); a 4.75 fC hit gives G for the fine range
cf, rf              same run: CSAOUT step and its decay from 0.4 to 1.6 us     315 fF, 1.84 MOhm
csa_load            same run: 10-90% rise of CSAOUT at 10 pF                   53 ns rise
tau_buffer          same run: delay of the TOTIN charge behind CSAOUT          14.8 / 12.1 ns
id_coarse, id_fine  tot_stage and bias, TOTIN held at VREF: pair current at    2.952 / 0.738 uA
                    FB = VBL + 0.3 V against FB = VBL
knee                same run: tanh fitted from 10 to 280 mV                    103 / 104 mV
cftot               same run: current of FB ramps up and down                  741 / 188 fF
lag_fine            same run: mean delay of the pair after a 20 mV FB step     12.6 ns
cmp_offset,         comparator in the same run, input ramped at 2 mV/us        0.20 mV, 2.06 mV
cmp_hysteresis
==================  =========================================================  ==============

tau_K = Cf,tot·knee/I_d comes out at 25.9 ns (coarse) and 26.5 ns (fine). The OTA's bandwidth, the
holder and the CSA's gm1, cgs and gain keep their defaults and are not extracted yet.

The bench then runs the transistor channel (``design/baltot.spice`` through the sign-off netlist,
extracted CSA core) with hits of 10, 40, 70 and 100% of full scale at tauc = 10 ns, 4 us apart, one
ngspice run for each range and polarity with a 5 ns maximum step, and the model on the same hits.
Each ToT gain is the slope of a straight line fitted to width against charge. It prints
``tot_gain_error_pct``, the largest |model / transistors - 1| in %, and ``pair_change_pct``, the
change of a coarse 4 fC hit's width 1 us after a full-scale hit against the same hit alone, from
the model in both polarities.

Results
-------

``signoff sim signoff/baltot.toml model --corner tt -j 2 --out build/model/tt2`` on commit
12f39c4 (schematic channel with the extracted CSA core, 7.5 CPU minutes):

=============  ==========================  ===================  =========
Range, POL     Transistors (ns/fC)         Model (ns/fC)        Error
=============  ==========================  ===================  =========
coarse, 0      5.817                       5.930                1.94%
coarse, 1      5.908                       6.008                1.69%
fine, 0        25.676                      26.210               2.08%
fine, 1        25.811                      25.967               0.60%
=============  ==========================  ===================  =========

``tot_gain_error_pct`` is 2.08% (limit 5%) and ``pair_change_pct`` 2.97% from the model (4 fC:
98.9 ns alone and 96.4 ns after a full-scale hit, POL 0). The model's widths are within 6 ns of the
transistors' from 40% to full scale, and its 10% fine widths are about 8 ns short. Note that the
model runs store one point per 1 ns, so its widths carry up to 1 ns of rounding.

The ss_hot and ff_cold corners have not been run yet.
