# baltot

baltot is a time-over-threshold readout channel for double-sided silicon microstrip sensors, on IHP
SG13G2 with the 1.2 V MOS devices. A strip's charge of either polarity comes out as one digital
pulse on OUT whose width grows linearly with the charge, for a TDC beside the channel. The design
aims at an ENC under 1000 electrons at 10 pF for under 900 uW. POL picks the charge's sign, RANGE
picks a coarse (38 fC) or fine (9.5 fC) full scale, and EN powers the channel down.

```
                                                              VBL  RANGE           VTH
                                                               |     |              |
 strip --> IN --[csa_core]-- PZOUT -->[current_buffer]-- TOTIN -->[tot_stage]-- TOTOUT -->[comparator]--> OUT
                |  CSAOUT                   POL           ^                  |               EN
             [csa_amp]                                    +--[baseline_holder]<--+
           [bias: reference, start-up, standby, ready delay, CSA range detector, EN power-down] --> every block
```

The charge-sensitive amplifier (csa_core, csa_feedback, csa_amp) integrates the strip current on a 300 fF
capacitor, and a current-mirror pole-zero network hands G = 20 times the strip current to a
class-AB common-gate current buffer. POL picks the buffer's direct or mirrored output, so the ToT
stage always sees the same sign. The ToT stage is a second integrator whose Krummenacher-style
feedback is linear for small signals and removes the charge at a constant current I_d once it
saturates, so the time over threshold is linear in charge. It is built of four slices, four in
coarse and one in fine. The slice that stays on in fine has a smaller feedback capacitor (130 fF
against 175 fF), which shortens the fine range's time constant. A slow baseline
holder cancels the strip's leakage, and a comparator with hysteresis makes OUT.

## Pins

| Pin | Type | Function |
|---|---|---|
| IN | analog | strip input, charge of either sign, at M1's gate level (0.22 V at tt) |
| OUT | digital out | high while TOTOUT is above VTH |
| VTH | analog in | comparator threshold, VBL plus 11 mV (coarse) or 28 mV (fine) |
| VBL | analog in | baseline of TOTOUT, 0.35 V |
| POL | digital in | 0: positive charge (p-side), 1: negative charge (n-side) |
| RANGE | digital in | 0: coarse, 38 fC full scale; 1: fine, 9.5 fC |
| EN | digital in | 1: on; 0: standby, OUT held low |
| VDD, VSS | supply | 1.14 to 1.26 V |

## Results

The sign-off corners are the four of the limits (tt, ss_hot, ss_cold, ff_cold) and ff at 85 C with
bcs passives at 1.14 V (ff_hot_low) and 1.26 V (ff_hot_high). The figures below come from
`signoff run signoff/baltot.toml` on commit 35f0129 (8 cores, 77 min for the channel's check with
its faults, beside other runs). Every channel row ran with the CSA core extracted from its layout and every other
cell as a schematic with estimated wire loads; the model rows come from the Verilog-A model against
that channel. The small-signal benches and the matching, fullscale and modes benches start from
Newton's operating point, the settled DC state, from the nodesets that `tools/nodesets.py` writes
(Design failures at channel level, "Operating point of the whole channel"). Every miss below
stands in `signoff/pending` with its reason, and each run that ngspice stops has a backward-Euler
stand-in (`make standin`, which CI runs).

| Row | Limit | Result (extracted core) | Status |
|---|---|---|---|
| function_tt | 3 pulses | 3 in all four POL and RANGE settings | met |
| function | 3 pulses | 3 in 23 runs; ngspice stops ff_hot_high POL 1 coarse, 3 with backward Euler | open (tool) |
| startup | 2 pulses | 2 in 23 runs; ngspice stops ff_cold POL 1 coarse, 2 with backward Euler | open (tool) |
| mode_change (own row) | 2 pulses | 2 in all 24 runs | met |
| rail_overshoot, rail_overshoot_startup (own rows) | at most 200 mV | at most 22.1 mV in the 23 function runs that complete (4.2 mV in the stand-in) and 67.7 mV in the 23 startup runs (17.3 mV in the stand-in) | open (tool) |
| ripple (own row) | 2 pulses | 2 in both polarities, fine range, tt | met |
| tot_inl | at most 3% | 0.99 to 2.78% in the 40 runs that complete, ff with 85 C included; ngspice stops 8 runs at a hit, whose backward-Euler stand-ins give 1.44 to 2.89% | open (tool) |
| width_fs | at most 400 ns | 238 to 338 ns | met |
| enc | at most 1000 e | 678 to 968 e at the four corners, 800 to 976 e at ff with 85 C, an estimate from .noise | met |
| threshold_sigma (own row) | at least 5 | coarse 4.90 to 7.25, fine 2.78 to 4.38 | open |
| baseline_shift | at most 5 mV | 0.015 to 0.094 mV, settled | met |
| tot_sigma | at most 5% | 2.7% (POL 0) and 2.5% (POL 1), 30 samples each | met |
| power | at most 900 uW | 867 uW in all four runs at tt | met |
| csa_stability | at least 60 deg | 94 to 121 deg | met |
| tot_stability | at least 60 deg | 69.5 to 90.5 deg in both polarities and ranges, the lowest at ff_cold coarse; 67.9 deg at the crossing tt with bcs passives | met |
| blh_stability | at least 60 deg | 84 to 89 deg | met |
| pz_tail (own row) | at most 1% | 0.07 to 0.71%; 1.14% at ff_cold POL 0, 2.4 to 6.2% at ff with 85 C | open |
| model_agreement | at most 5% | 3.30 to 4.97%; 5.75% at ff_cold (model against the transistors); ngspice stops the bench at tt and ff_hot_low, whose gear-2 stand-ins give 5.74% and 4.60% | open |
| pulse_pair (stretch) | at most 5% | 1.10 to 1.89% (model) at four corners, 1.44 and 1.47% in the stand-ins at tt and ff_hot_low | met |
| enc_25pf (stretch) | at most 1800 e | 1171 to 1395 e at tt | met |
| fault pol_select | caught | function_tt fails | met |
| fault id_tail | caught | width_fs fails | met |

Some findings have no row of their own and stand in `signoff/pending` under keys of the project:
the channel is blind for about 60 us after a 10 times full-scale coarse hit (overload record), its
baseline 20 us after enable is up to 10 mV off VBL before the holder settles, the fine range's
supply gain peaks at +12.5 dB near 7 MHz, and the model started from its own baseline misses by up
to 5.8% (Design failures at channel level; Model).

The supply rejection of both ranges is plotted in doc/supply.rst, and the crossings beyond the four
sign-off corners are in doc/crossings.rst.

The CSA core (M1, Cf, Cpz and the Rf and Rx mirror units) is drawn by `layout/csa_core.py`
(153 um by 136 um, doc/csa_core_layout.rst):

![CSA core layout](doc/csa_core_layout.png)

ngspice stops a few transients with 'timestep too small'; those that were traced stopped after a
runaway Newton iterate at a logic edge (doc/failures.rst). Twelve runs of the sign-off run stop this way, the model bench at tt and
at ff_hot_low among them; each is named in `signoff/pending` with its stand-in (backward Euler, or
gear of order two for the model bench), and every crossing run completes. The fine range's noise
against its 28 mV threshold (doc/noise.rst), the pole-zero tail at ff and the model's agreement at
ff_cold set the rest. The bench run times are in doc/benches.rst. The design
notes are in doc/: one page per cell, the review table (doc/design_review.rst), the channel-level
failures (doc/failures.rst), the noise budget (doc/noise.rst), the crossings (doc/crossings.rst)
and the first-order ToT sweep (doc/tot_sweep.rst).

## Model, records and datasheet

`model/baltot.va` is a continuous-time Verilog-A model of the whole channel with the same pins,
compiled by OpenVAF (`make model`). The command bench `model` (tools/model_bench.py) takes its
parameters from block runs at each sign-off corner (G, Cf, Rf, gm1, the buffer pole, I_d and the
knee of each range, Cf,tot, the lag, the OTA, the holder and the comparator), then runs the
transistor channel and the model on the same hits and prints `model_agreement`, the worst
difference of their ToT gains (doc/model.rst). The long records (`make records`, outside CI) run
mostly on that model: full linearity, the pulse pair, Poisson hit trains, ENC against Cdet and an
overload, with their results and failures in doc/records.rst. `make datasheet` writes
doc/datasheet.md and its plots from the last sign-off run and the stand-ins of `make standin`;
it quotes signoff/pending as it stands.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, OpenVAF, KLayout, Python 3 with NumPy, matplotlib and spicelib (requirements.txt), and
`signoff`, the sign-off command installed on the design machines, which runs every bench at every
corner and holds each figure to the specification. Only a run that ends in `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.

Run the main bench at the typical corner:

```
python3 -m pip install -r requirements.txt && make sim BENCH=function CORNER=tt
```

Run the tests, then the whole sign-off (this is what CI runs):

```
python3 -m pip install -r requirements.txt && make check
```

The channel runs on the extracted CSA core, so `make sim` and `make check` first draw
`build/gds/csa_core.gds` when it is missing or older than its script.

Other targets: `make gmid` writes the gm/ID tables under `build/gmid`, `make sweep` prints the
first-order ToT sweep, `make layout` draws the CSA core into `build/gds/csa_core.gds` (KLayout with
the kit's PCells), `make model` compiles the Verilog-A model, `make nodesets` writes the benches' nodesets under
`benches/nodesets` again (after a change of the circuit), `make psrr-plot` redraws doc/psrr.png,
`make datasheet` writes doc/datasheet.md and its plots from the last sign-off run, the psrr run
of `make psrr-plot` and the stand-ins of `make standin` (it starts no simulation), and `make sim BENCH=<bench> CORNER=<corner>` runs one
bench at one corner. `make records` runs the long records at tt outside CI (full linearity, pulse
pair, hit trains, ENC against Cdet and overload, doc/records.rst), most of them on the Verilog-A
model, and `make record-<name>` runs one of them. The
crossings beyond the sign-off corners run the function bench and the three loop benches, one bench
at a time, with `signoff sim crossings/baltot.toml <bench>` (see doc/crossings.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit per cell, and the top level baltot.spice |
| layout/ | the KLayout script that draws the CSA core |
| model/ | the Verilog-A model of the channel |
| crossings/ | the configuration of the crossing corners, outside CI |
| standin/ | the backward-Euler and gear-2 configurations of the runs that ngspice stops, which `make standin` and CI run |
| records/ | the configuration and decks of the long records' transistor runs, outside CI |
| benches/ | ngspice testbenches, the strip model, the pin drivers and the generated nodesets (benches/nodesets) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tools/ | gm/ID tables, the ToT sweep, the measurements that the benches take from their raw files, the model bench, the records, the datasheet, the bench times and the nodesets |
| tests/ | tests of the tools and the model, and the planted faults (tests/faults/) |
| doc/ | design notes, the review table, the model, the records, the datasheet and bench run times |
