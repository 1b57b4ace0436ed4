# rotpix

rotpix is a reset-noise-cancelling active pixel in a 2x2 tile with its column
readout, a hard block for an industrial machine-vision image sensor on IHP
SG13G2. It uses sg13_hv MOS devices and cap_cmim capacitors, runs from 3.0 to
3.6 V and 0 to 70 C, and cancels the reset sample of the sense node inside the
pixel ("Intra-Pixel Reset Noise Cancellation", section Principle of
Operation). Light reaches the sense node SN through a barrier whose gate G is driven
by an inverting amplifier on the photodiode node PD, so a change of light
moves G and not PD. A nanoamp NMOS source follower copies SN (C1, 7.24 to
7.39 fF with its drawn wiring, gain bench) onto N2, which drives a storage
capacitor C2 of about 0.5 pF. The far plate N3 is clamped during reset and released after
the reset switch opens, so the kT/C1 sample is removed and N3 keeps kT/C2
while the conversion gain stays that of C1.

## 1. Block diagram

The schematic below is marked with the cell that holds each part.

```
            rotpix_front                          rotpix_buffer        rotpix_cancel            rotpix_out
  VRST                   VGTOP                    VDD                  VCLAMP (VDD - 0.2 V)       VDD
   |                       |                       |                        |                     |
RST_N-[XMRST]        VBP-[XMGLOAD]                 |                  CLAMP_N-[XMCLAMP]           |
   |                       +--- G                  |                        |                     |
   |           PD-[XMAMP]--+    |                  |                        |                     |
   |          (bench        PD-[XMBAR]-+-- SN ---gate[XMFOLLOW]             |        gate[XMFOLLOW]-[XMSELECT]- SEL
   |           photodiode)  PDSET-[XMSET] G-PD     +-- N2 ---||XC2||------- N3 --------------+            |
   +------------------------------------+ [XMCAP] [XMLOAD] [XCB]                                         COL
                                             C1       |      |           rotpix_column:                  |
                                                     VBN    VSS  IREF -> rotpix_colbias (4 uA, VBN, VGTOP, VBP) -+- rotpix_sh -> OUT (2 pF)
```

| cell | ports | contents |
|---|---|---|
| rotpix_front | VDD VSS VRST VGTOP VBP PDSET RST_N PD SN | barrier XMBAR, its amplifier XMAMP with the load XMGLOAD (own well on VGTOP) and the gate capacitor XMGCAP, PD set switch XMSET, reset switch XMRST (PMOS), C1 gate capacitor XMCAP (NMOS, channel at VSS) |
| rotpix_buffer | VDD VSS SN VBN N2 | source follower, 10 nA load, CB (four 9 x 9 um units) |
| rotpix_cancel | VDD N2 N3 VCLAMP CLAMP_N | C2 (four 9 x 9 um units), clamp switch (PMOS) |
| rotpix_out | VDD VSS N3 SEL COL | output follower, row select (12 um) |
| rotpix_colbias | VDD VSS IREF COL VBN VGTOP VBP | 4 uA column load and VBN from IREF (2 uA); G's rail VGTOP from a pixel copy, and VBP for the amplifier loads |
| rotpix_sh | VDD VSS COL SH OUT | transmission gate, 2 pF cap_cmim |
| rotpix_pixel, rotpix_column | | parents |
| rotpix_tile | per row RST_N CLAMP_N SEL, per column VBN VGTOP VBP COL, per pixel PD SN, shared VDD VSS VRST VCLAMP PDSET | the four pixels, drawn by layout/rotpix_tile.tcl |

VRST is a pin at 2.7 V at every corner and VCLAMP a pin 200 mV below VDD, so
both off PMOS switches keep a gate margin. PDSET ties PD to G at power-up
and must stay high until the column biases VBN, VBP and VGTOP have settled
after the supply and IREF are up. After it falls the rows must stay in
reset for 1 ms, so that each pixel's barrier loop settles in its light
before the first frame. Every row and column line swings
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
DRC, LVS and the column bench. The model takes its parameters from its own
block decks of pixel 00 of the extracted tile and of the schematic column
blocks at the same corner. The logic rows come from Icarus (bench seq) and
from the routed sequencer (bench flow).

The table gives the worst figure over the corners tt (3.3 V, 27 C),
ss_3v0_0c and ff_3v6_70c from one `make signoff` run of both configurations
on 2026-12-23 at commit d19ea87. The models configuration ended SIGNOFF
OPEN, with the four light-response rows of signoff/pending as its only open
items, and the tile configuration ended SIGNOFF PASS. Noise is a .noise
estimate.

| figure | limit | worst | corner | netlist | bench |
|---|---|---|---|---|---|
| pixels read wrong, at typical (function_typical) | at most 0 | 0 | tt | extracted tile, schematic column | column |
| pixels read wrong (function) | at most 0 | 0 | all three | extracted tile, schematic column | column |
| pixels read wrong after 10 ms frames (function_10ms) | at most 0 | 0 | all three | extracted tile, schematic column | column_long |
| pixels read wrong, tile alone (tile_function) | at most 0 | 0 | all three | extracted tile | column (rotpix_tile.toml) |
| DRC errors, LVS | 0, match | 0, match (80 devices, 27 ports) | | drawn tile | rotpix_tile.toml |
| reset noise (reset_noise) | at most 15 e- rms (stretch 12) | 12.93 e- rms (9.90 to 12.93) | ff_3v6_70c | extracted tile, schematic column | noise |
| reset noise at ff, 3.0 V, 70 C (reset_noise_3v0) | at most 15 e- rms | 14.03 e- rms | ff_3v6_70c at 3.0 V | extracted tile, schematic column | noise |
| conversion gain | 12 to 18 uV/e- | 14.93 uV/e- (14.93 to 14.98) | ff_3v6_70c | extracted tile, schematic column | gain |
| linear swing | at least 0.8 V | 1.290 V | ss_3v0_0c | extracted tile, schematic column | swing |
| INL over 0.8 V from the dark level | at most 1 % | 0.500 % | ss_3v0_0c | extracted tile, schematic column | swing |
| settling at 2 us, the settle bench's cases (datasheet, section 9) | at most 0.1 % | 0.0642 % | ff_3v6_70c | extracted tile, schematic column | settle |
| dark offset sigma, 30 samples | at most 10 mV | 5.26 mV | ff_3v6_70c | extracted tile, schematic column | dark |
| dark drift over 10 ms | at most 5 mV | 1.79 mV | ff_3v6_70c | extracted tile, schematic column | drift |
| dark drift at ff, 3.0 V, 70 C (dark_drift_3v0) | at most 5 mV | 4.55 mV | ff_3v6_70c at 3.0 V | extracted tile, schematic column | drift |
| pixel static power | at most 40 nW | 35.6 nW | tt | extracted tile, schematic column | power |
| dynamic range | at least 69 dB (stretch 72) | 69.10 dB (69.10 to 69.79) | ss_3v0_0c | model | model |
| model against transistors at mid-scale | at most 0.5 % of swing | 0.230 % | ss_3v0_0c | model | model |
| failed checks of the sequencer bench | at most 0 | 0 of 399,012 | | Icarus | seq |
| unknown outputs after reset | at most 0 | 0 | | Icarus, RTL and Yosys netlist | seq |
| longest integration | at least 10 ms | 16.38 ms | | Icarus | seq |
| shortest row time | at most 4 us | 4 us | | Icarus | seq |
| routing, antenna and DRC violations | at most 0 | 0 | | routed sequencer | flow |
| setup slack, 5 % derate | at least 0 ns | 78.8 ns | slow library | routed sequencer | flow |
| hold slack, 5 % derate | at least 0 ns | 0.0667 ns | fast library | routed sequencer | flow |

Every binding row is met. Both stretch rows are missed: the reset noise
reads 12.93 e- at ff_3v6_70c, where the barrier amplifier's noise adds
5.50 e-, and the dynamic range reads 69.10 dB at worst. The dark drift at
ff, 3.0 V, 70 C is read after 5 ms in the dark; right after power-up the
barrier's loop relaxes and the drift is larger (design notes, section 35).

The pixel's answer to changing light is held by rows of the project's own
(not of the specification), with the aims below. Each frame is 10 ms, full
scale is 0.8 V at 15 uV/e-, and the figures come from the same run on the
extracted tile with the column blocks schematic.

| figure | aim | tt | ss_3v0_0c | ff_3v6_70c | bench |
|---|---|---|---|---|---|
| ghost: dark frame after 1/4 of full scale (ghost_pct) | at most 3 % | 1.53 % | 1.15 % | 2.44 % | light_frames |
| first frame at 1/4 after one dark frame (first_frame_pct) | at least 97 % | 97.2 % | 97.5 % | 97.4 % | light_frames |
| 100 us strobe after 1 s of dark (strobe_pct) | at least 95 % | 22.8 % | 19.2 % | 98.5 % | light_frames, open |
| dark frame after saturation (recovery_dark_pct) | at most 3 % of 1/4 scale | 0.12 % | 0.25 % | 0.05 % | light_frames |
| half-scale frame after saturation (recovery_half_pct) | 97 to 103 % | 91.3 % | 85.8 % | 98.8 % | light_frames, open |
| first frame after power-up, PD and G at either rail (powerup_pct) | 97 to 103 % | 100.8 % | 100.9 % | 100.7 % | light_frames |
| EMVA 1288 linearity (linearity_pct) | at most 1 % | 1.47 % | 1.59 % | 2.04 % | light_sweep, open |
| gain at 1/50 against 1/4 of full scale (small_signal_error_pct) | at most 1 % | 1.49 % | 10.1 % | 2.01 % | light_sweep, open |
| damping of G, steps up to 2 pA (step_damping) | at least 0.5 | 0.75 | 0.71 | 0.87 | light_step |
| charge delivered in the 20 pA frame (step_delivered_pct) | 95 to 105 % | 98.5 % | 98.6 % | 98.5 % | light_step |

With the DC barrier the same ghost read 27 to 28 % and a strobe after a
long dark 0.7 % at tt. The four open rows stand in signoff/pending with
their causes, and doc/design_notes.rst (sections 37 to 40) records three
attempts at each. The strobe after a long dark is held back by the kit's
PSP model, whose fixed drain-source conductance of about 1 fS across the
off barrier charges PD in the dark at 27 C and 0 C. After two dark frames
the strobe delivers 94.5 % (tt), 91.3 % (ss_3v0_0c) and 100.2 %
(ff_3v6_70c).

All six planted faults in tests/faults/ are caught in the same run, as the
table below gives.

| fault | slip | caught by | figure with the fault |
|---|---|---|---|
| clamp_with_reset | clamp released on the reset edge in benches/phases.sp | function_10ms | 2 failures at tt |
| sh_capacitor_side | both hold capacitors of rotpix_sh drawn at a tenth of their side | dynamic_range (model) | 67.33 dB at ss_3v0_0c |
| column_load_width | column load of rotpix_colbias drawn 0.4 um wide in place of 4 um | settling | 48.2 % at ss_3v0_0c |
| amplifier_load_bias | the column's sinks for the amplifier load diode drawn 24 um long in place of 8 um | step_damping | 0.45 at ss_3v0_0c |
| setting_at_settle | integration count loaded from the live setting when a row leaves settle | sequencer_bench | 18,641 failed checks |
| mim_column_offset | MIM columns at the fixed offset that suited 8 um plates | DRC | 16 markers of rule TM1.b |

signoff/pending lists the rows still open, each with its best figure and
the design notes' section that records three attempts.
doc/datasheet.rst gives every figure at each corner with its netlist, bench
and run, the noise split, the transfer and photon transfer curves, the
answer to changing light, the sequencer and the layout. doc/design_notes.rst
keeps the design failures met so far with their causes and fixes, the
DC barrier's lag record (section 21), `make crossings` (section 22) and the
active barrier (sections 31 to 40).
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
| `make light` | the light-response benches at tt and ff_3v6_70c, into build/light/ |
| `make light-plots` | doc/light_steps.png and doc/ghost.png from the records of `make light` |
| `make crossings` | the block benches at the crossings of the ranges, and the drift and noise benches at ff, 3.0 V, 70 C |
| `make clean` | removes build/ |

`make light`, `make light-plots` and `make crossings` are not part of CI; the
light-response rows run in CI through `make signoff`, and the results of the
others are recorded in doc/design_notes.rst.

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
