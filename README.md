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

The charge-sensitive amplifier (csa_core, csa_amp) integrates the strip current on a 300 fF
capacitor, and a current-mirror pole-zero network hands G = 20 times the strip current to a
class-AB common-gate current buffer. POL picks the buffer's direct or mirrored output, so the ToT
stage always sees the same sign. The ToT stage is a second integrator whose Krummenacher-style
feedback is linear for small signals and removes the charge at a constant current I_d once it
saturates, so the time over threshold is linear in charge. It is built of four identical slices,
four in coarse and one in fine, which keeps the same time constant in both ranges. A slow baseline
holder cancels the strip's leakage, and a comparator with hysteresis makes OUT.

## Pins

| Pin | Type | Function |
|---|---|---|
| IN | analog | strip input, charge of either sign, at M1's gate level (0.22 V at tt) |
| OUT | digital out | high while TOTOUT is above VTH |
| VTH | analog in | comparator threshold, VBL plus 7 mV (coarse) or 28 mV (fine) |
| VBL | analog in | baseline of TOTOUT, 0.35 V |
| POL | digital in | 0: positive charge (p-side), 1: negative charge (n-side) |
| RANGE | digital in | 0: coarse, 38 fC full scale; 1: fine, 9.5 fC |
| EN | digital in | 1: on; 0: standby, OUT held low |
| VDD, VSS | supply | 1.14 to 1.26 V |

## Results

All figures are from the schematic (every cell as transistors, estimated wire loads), from the
whole `signoff run` that `.ci/run` made on the committed design and benches, on 8 cores. The figures of the block pages in
doc/ come from block testbenches of the first cut that are not kept in the repository. Rows that
miss stand in `signoff/pending` with their reasons.

| Row | Limit | Result | Status |
|---|---|---|---|
| function_tt: pulses for the hit sequence, tt | 3 | 3 in all four POL and RANGE settings | met |
| function: the same, every corner | 3 | 3 in 14 of 16 runs, 2 runs stop in ngspice | open |
| tot_inl | at most 3% | 0.45 to 6.1% (30 of 32 runs) | open |
| width_fs | at most 400 ns | 331 to 459 ns | open |
| enc | at most 1000 e | 880 e and up; several operating points fail | open |
| baseline_shift | at most 5 mV | 0.04 to 4.7 mV where the operating point converged | open |
| tot_sigma | at most 5% | 2.8% (POL 0), 3.2% (POL 1, 29 of 30 samples) | open |
| power | at most 900 uW | 823 uW (3 of 4 runs) | open |
| csa_stability | at least 60 deg | 69 to 109 deg (6 of 8 runs) | open |
| tot_stability | at least 60 deg | probe reading not understood | open |
| blh_stability | at least 60 deg | 67 to 89 deg | met |
| startup | 2 | POL 0 chatters, POL 1 RANGE 1 loses both hits | open |
| mode_change (own row) | 2 | 2 in 15 of 16 runs | open |
| pz_tail (own row) | at most 1% | 0.07 to 1.17% (58% from one unsettled start) | open |
| threshold_sigma (own row) | at least 5 | 2.9 to 6.7 | open |
| model_agreement | at most 5% | model not built yet | open |

The first run's bench times are in doc/benches.rst. The design notes are in doc/: one page per
cell, the review table (doc/design_review.rst), the channel-level failures (doc/failures.rst) and
the first-order ToT sweep (doc/tot_sweep.rst).

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Python 3 with NumPy, and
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

Other targets: `make gmid` writes the gm/ID tables under `build/gmid`, `make sweep` prints the
first-order ToT sweep, `make layout` draws the CSA core into `build/gds/csa_core.gds` (KLayout with
the kit's PCells), and `make sim BENCH=<bench> CORNER=<corner>` runs one bench at one corner. The
crossings beyond the four sign-off corners run with `signoff sim crossings/baltot.toml function
--corner <crossing>` (see doc/crossings.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit per cell, and the top level baltot.spice |
| layout/ | the KLayout script that draws the CSA core |
| crossings/ | the configuration of the crossing corners, outside CI |
| benches/ | ngspice testbenches, the strip model and the pin drivers |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tools/ | gm/ID tables, the ToT sweep, and the measurements that the benches call |
| tests/ | tests of the tools |
| doc/ | design notes, the review table and bench run times |
