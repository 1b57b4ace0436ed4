# rotpix

rotpix is a reset-noise-cancelling active pixel in a 2x2 tile with its column
readout, a hard block for an industrial machine-vision image sensor on IHP
SG13G2. It uses sg13_hv MOS devices and cap_cmim capacitors, runs from 3.0 to
3.6 V and 0 to 70 C, and cancels the reset sample of the sense node inside the
pixel ("Intra-Pixel Reset Noise Cancellation", section Principle of
Operation). A nanoamp NMOS source follower copies the sense node SN (C1,
7.49 to 7.68 fF with its drawn wiring) onto N2, which drives a 0.51 pF storage
capacitor C2. The far plate N3 is clamped during reset and released after
the reset switch opens, so the kT/C1 sample is removed and N3 keeps kT/C2
while the conversion gain stays that of C1.

## 1. Block diagram

The schematic below is marked with the cell that holds each part.

```
            rotpix_front               rotpix_buffer        rotpix_cancel            rotpix_out
  VRST   VBAR                         VDD                  VCLAMP (VDD - 0.2 V)       VDD
   |      |                            |                        |                     |
RST_N-[XMRST]  PD-[XMBAR]-+-- SN ---gate[XMFOLLOW]    CLAMP_N-[XMCLAMP]       gate[XMFOLLOW]-[XMSELECT]- SEL
   |          (bench      |            |                        |                |            |
   +--------- photodiode) +-[XMCAP]    +-- N2 ---||XC2||------- N3 --------------+            |
                          |  C1        |   |                                                  COL
                         VSS     [XMLOAD] [XCB]                                               |
                                    |      |                       rotpix_column:             |
                                   VBN    VSS      IREF -> rotpix_colbias (XMLOAD 4 uA, VBN) -+- rotpix_sh -> OUT (2 pF)
```

| cell | ports | contents |
|---|---|---|
| rotpix_front | VDD VSS VRST VBAR RST_N PD SN | barrier XMBAR, reset switch XMRST (PMOS), C1 gate capacitor XMCAP (NMOS, channel at VSS) |
| rotpix_buffer | VDD VSS SN VBN N2 | source follower, 10 nA load, CB (four 9 x 9 um units) |
| rotpix_cancel | VDD N2 N3 VCLAMP CLAMP_N | C2 (four 9 x 9 um units), clamp switch (PMOS) |
| rotpix_out | VDD VSS N3 SEL COL | output follower, row select |
| rotpix_colbias | VDD VSS IREF COL VBN | 4 uA column load and VBN from IREF (2 uA) |
| rotpix_sh | VDD VSS COL SH OUT | transmission gate, 2 pF cap_cmim |
| rotpix_pixel, rotpix_column | | parents |
| rotpix_tile | per row RST_N CLAMP_N SEL, per column VBN COL, per pixel PD SN, shared VDD VSS VRST VCLAMP VBAR | the four pixels, drawn by layout/rotpix_tile.tcl |

VRST is a pin at 2.7 V at every corner and VCLAMP a pin 200 mV below VDD, so
both off PMOS switches keep a gate margin. Every row and column line swings
from VSS to VDD. A row is reset for one row time (4 us),
settles for five, integrates from clamp release for 75 to 4,095 row times and
is read in one row time, with the sample line high for its first 2 us.

## 2. Results

The tile is drawn and extracted. The models configuration
(`signoff/rotpix.toml`) simulates every bench on the extracted tile, with
the column blocks rotpix_colbias and rotpix_sh still schematic, and signoff
prints those rows "on the schematic" only because of the column blocks.
They are marked "extracted tile, schematic column" below. The analog
configuration (`signoff/rotpix_tile.toml`) holds the extracted tile alone to
DRC, LVS and the column bench. The model takes its parameters from runs of
the extracted tile and the schematic column blocks at the same corner. The
logic rows come from Icarus (bench seq) and from the routed sequencer (bench
flow).

The table gives the worst figure over the corners tt (3.3 V, 27 C),
ss_3v0_0c and ff_3v6_70c from one `make signoff` run of both configurations
on 2026-12-23 at commit 8cb7c40, whose circuit and benches are unchanged
since d965cbf. Both configurations ended with SIGNOFF PASS. Noise is a
.noise estimate.

| figure | limit | worst | corner | netlist | bench |
|---|---|---|---|---|---|
| pixels read wrong, at typical (function_typical) | at most 0 | 0 | tt | extracted tile, schematic column | column |
| pixels read wrong (function) | at most 0 | 0 | all three | extracted tile, schematic column | column |
| pixels read wrong after 10 ms frames (function_10ms) | at most 0 | 0 | all three | extracted tile, schematic column | column_long |
| pixels read wrong, tile alone (tile_function) | at most 0 | 0 | all three | extracted tile | column (rotpix_tile.toml) |
| DRC errors, LVS | 0, match | 0, match (64 devices, 23 ports) | | drawn tile | rotpix_tile.toml |
| reset noise (reset_noise) | at most 15 e- rms (stretch 12) | 11.9 e- rms | ff_3v6_70c | extracted tile, schematic column | noise |
| reset noise at ff, 3.0 V, 70 C (reset_noise_3v0) | at most 15 e- rms | 13.1 e- rms | ff_3v6_70c at 3.0 V | extracted tile, schematic column | noise |
| conversion gain | 12 to 18 uV/e- | 14.31 uV/e- (14.31 to 14.47) | ff_3v6_70c | extracted tile, schematic column | gain |
| linear swing | at least 0.8 V | 1.335 V | ss_3v0_0c | extracted tile, schematic column | swing |
| INL | at most 1 % | 0.293 % | ss_3v0_0c | extracted tile, schematic column | swing |
| settling at 2 us | at most 0.1 % | 0.0693 % | ff_3v6_70c | extracted tile, schematic column | settle |
| dark offset sigma, 30 samples | at most 10 mV | 6.64 mV | ff_3v6_70c | extracted tile, schematic column | dark |
| dark drift over 10 ms | at most 5 mV | 0.028 mV (under 1 mV) | ff_3v6_70c | extracted tile, schematic column | drift |
| dark drift at ff, 3.0 V, 70 C (dark_drift_3v0) | at most 5 mV | 2.69 mV | ff_3v6_70c at 3.0 V | extracted tile, schematic column | drift |
| pixel static power | at most 40 nW | 30.7 nW | tt | extracted tile, schematic column | power |
| dynamic range | at least 69 dB (stretch 72) | 70.07 dB (70.07 to 70.96) | ss_3v0_0c | model | model |
| model against transistors at mid-scale | at most 0.5 % of swing | 0.0042 % | ss_3v0_0c | model | model |
| failed checks of the sequencer bench | at most 0 | 0 of 399,012 | | Icarus | seq |
| unknown outputs after reset | at most 0 | 0 | | Icarus, RTL and Yosys netlist | seq |
| longest integration | at least 10 ms | 16.38 ms | | Icarus | seq |
| shortest row time | at most 4 us | 4 us | | Icarus | seq |
| routing, antenna and DRC violations | at most 0 | 0 | | routed sequencer | flow |
| setup slack, 5 % derate | at least 0 ns | 78.8 ns | slow library | routed sequencer | flow |
| hold slack, 5 % derate | at least 0 ns | 0.0667 ns | fast library | routed sequencer | flow |

Every binding row is met, and three figures are not. The dynamic-range
stretch of 72 dB is missed, with 70.96 dB at ff_3v6_70c at best and 70.07 dB at
ss_3v0_0c at worst, and counted only to the barrier knee the model gives
69.0 to 69.8 dB. The reset-noise stretch of 12 e- is met at the three
corners (11.9 e- at worst) but not at the crossing of ff, 3.0 V and 70 C
(13.1 e-). The design also aimed at a gross junction current on SN of at
most 6 fA at ff_3v6_70c, which is not a row. The model bench gives 10.7 fA
at 70 C, and its shot noise (24.1 e- over 10 ms at ff_3v6_70c from the noise
bench, against 19 e-) leads the noise floor of the dynamic range.

All five planted faults in tests/faults/ are caught, as the table below
gives from the same run (column_load_width from ``signoff sim`` of the
settle bench on a patched copy, at each corner).

| fault | slip | caught by | figure with the fault |
|---|---|---|---|
| clamp_with_reset | clamp released on the reset edge in benches/phases.sp | function_10ms | 2 failures at ss_3v0_0c |
| sh_capacitor_side | both hold capacitors of rotpix_sh drawn at a tenth of their side | dynamic_range (model) | 68.10 dB at ss_3v0_0c |
| column_load_width | column load of rotpix_colbias drawn 0.4 um wide in place of 4 um | settling | 47.7 % at ss_3v0_0c |
| setting_at_settle | integration count loaded from the live setting when a row leaves settle | sequencer_bench | 18,641 failed checks |
| mim_column_offset | MIM columns at the fixed offset that suited 8 um plates | DRC | 16 markers of rule TM1.b |

signoff/pending lists any binding row or part that is still open.
doc/datasheet.rst gives every figure at each corner with its netlist, bench
and run, the noise split, the transfer and photon transfer curves, lag and
ghost, the sequencer and the layout. doc/design_notes.rst keeps the design
failures met so far with their causes and fixes, and the records of
`make lag` (section 21) and `make crossings` (section 22).
doc/design_review.rst keeps the review findings with the run or test that
covers each.

![rotpix tile](doc/rotpix_tile.png)

The layout picture is written by `make layout-png` (layout/rotpix_tile_png.py)
from the GDS that `make layout` builds.

## 3. Running it

The project needs ngspice 45 with its d_cosim Icarus interface, Magic,
Netgen, KLayout, Icarus Verilog, Yosys with its slang front end, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which the
project needs as a tool. Only a last line of `SIGNOFF PASS` from `signoff`
is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending.

Set up and run on a fresh machine:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the pytest tests, then `make signoff`, which draws the tile with Magic, compiles the
sequencer for the co-simulation and runs `signoff run signoff/rotpix.toml`
and `signoff run signoff/rotpix_tile.toml`. The run quoted in section 2 took
about 5 minutes. `.ci/run` checks the tools, installs the Python packages
and runs `make test`. The other targets are given below.

| target | what it does |
|---|---|
| `make` | the column bench at typical, with its figures |
| `make sim BENCH=noise CORNER=ff_3v6_70c` | one bench at one corner |
| `make budget` | prints the error budget |
| `make pytest` | the pytest tests alone |
| `make layout` | draws the tile into build/layout/ |
| `make layout-png` | doc/rotpix_tile.png from the drawn tile |
| `make cosim` | compiles the sequencer and its co-simulation wrapper for d_cosim |
| `make seq` | the sequencer's Icarus bench and reset tests, logs in build/seq/ |
| `make flow` | the sequencer through OpenROAD-flow-scripts, into build/flow/ |
| `make flow-png` | doc/rotpix_seq_layout.png from the routed sequencer |
| `make model-plots` | the model bench at ff_3v6_70c and tt, then doc/ptc.png and doc/transfer.png |
| `make lag` | the lag and ghost bench at tt and ff_3v6_70c, into build/lag/ |
| `make crossings` | the block benches at the crossings of the ranges, and the drift and noise benches at ff, 3.0 V, 70 C |
| `make clean` | removes build/ |

`make lag` and `make crossings` are not part of CI, and their results are
recorded in doc/design_notes.rst.

## 4. Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the parents |
| layout/ | the Magic script that draws the tile, and its picture script |
| benches/ | ngspice decks, the bench photodiode, the phases and the rig; benches/blocks/ has a deck per leaf block, benches/logic/ the sequencer's co-simulation wrapper with its clock, and benches/crossings.toml the crossing corners |
| measure/ | post scripts of the benches (wrdata reading, fits, noise integrals) |
| model/ | the pixel and column model, its command bench and plots, and the error budget |
| rtl/ | the SystemVerilog sequencer, its Icarus bench and reset test (rtl/tb/) and their script |
| flow/ | OpenROAD-flow-scripts configuration, timing constraints, the flow script, its timing and report scripts and the layout picture script |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest tests of the measurement code, the model and the logic scripts; tests/cases/ holds their inputs and tests/faults/ the planted faults |
| doc/ | datasheet, design notes, design review table, and the PNG plots and layout pictures |
