# rotpix

rotpix is a reset-noise-cancelling active pixel in a 2x2 tile with its column
readout, a hard block for an industrial machine-vision image sensor on IHP
SG13G2. It uses sg13_hv MOS devices and cap_cmim capacitors, runs from 3.0 to
3.6 V and 0 to 70 C, and cancels the reset sample of the sense node inside the
pixel ("Intra-Pixel Reset Noise Cancellation", section Principle of
Operation). A nanoamp NMOS source follower copies the sense node SN (C1,
about 7.4 fF with its drawn wiring) onto N2, which drives a 0.51 pF storage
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
settles for five, integrates from clamp release for 75 to 2,500 row times and
is read in one row time, with the sample line high for its first 2 us.

## 2. Results

The tile is drawn and extracted. The models configuration
(`signoff/rotpix.toml`) simulates every bench on the extracted tile, with
the column blocks rotpix_colbias and rotpix_sh still schematic, and signoff
prints those rows as "on the schematic" because of the column blocks. The
analog configuration (`signoff/rotpix_tile.toml`) holds the extracted tile
alone to DRC, LVS and the column bench. The table gives the worst figure
over the three corners (tt; ss, 3.0 V, 0 C; ff, 3.6 V, 70 C) from one
`make signoff` run of both configurations at this commit.

| figure | limit | worst | corner | netlist and bench |
|---|---|---|---|---|
| tile and columns, pixels read wrong | 0 | 0 | all | extracted tile, schematic column; column |
| tile alone, pixels read wrong | 0 | 0 | all | extracted tile (rotpix_tile.toml); column |
| DRC errors, LVS | 0, match | 0, match | | drawn tile (rotpix_tile.toml) |
| reset noise (.noise estimate) | 15 e- rms (stretch 12) | 11.9 e- rms | ff_3v6_70c | extracted tile, schematic column; noise |
| reset noise at ff, 3.0 V, 70 C (own row) | 15 e- rms | 13.1 e- rms | ff_3v6_70c at 3.0 V | extracted tile, schematic column; noise |
| conversion gain | 12 to 18 uV/e- | 14.31 uV/e- (14.31 to 14.47) | ff_3v6_70c | extracted tile, schematic column; gain |
| linear swing | 0.8 V | 1.050 V | ff_3v6_70c | extracted tile, schematic column; swing |
| INL | 1 % | 0.29 % | ss_3v0_0c | extracted tile, schematic column; swing |
| settling, 2 us | 0.1 % | 0.069 % | ff_3v6_70c | extracted tile, schematic column; settle |
| dark offset sigma, 30 samples | 10 mV | 6.64 mV | ff_3v6_70c | extracted tile, schematic column; dark |
| dark drift over 10 ms | 5 mV | 0.028 mV | ff_3v6_70c | extracted tile, schematic column; drift |
| dark drift at ff, 3.0 V, 70 C (own row) | 5 mV | 2.69 mV | ff_3v6_70c at 3.0 V | extracted tile, schematic column; drift |
| pixel static power | 40 nW | 30.7 nW | tt | extracted tile, schematic column; power |
| dynamic range | 69 dB | not built | | model |

The noise bench also prints the shot noise of the junction currents on SN
over 10 ms apart from the reset noise, as dark current: 24.1 e- at
ff_3v6_70c, against an aim of 19 e- (doc/design_notes.rst, section 11).
With these figures the dynamic range at ff_3v6_70c comes to about 68 dB,
under the 69 dB of the model's row (section 24 of the notes).
Both planted faults are caught: the clamp released on the reset edge by the
column bench, and the capacitor columns' fixed offset by DRC. The open rows
and parts are in signoff/pending, and the design failures met so far, with
their causes and fixes, in doc/design_notes.rst. doc/design_review.rst keeps
the review findings with the run or test that covers each.

![rotpix tile](doc/rotpix_tile.png)

The layout picture is written by `make layout-png` (layout/rotpix_tile_png.py)
from the GDS that `make layout` builds.

## 3. Running it

The project needs ngspice 45, Magic, Netgen and KLayout, the IHP SG13G2 kit
under `$PDK_ROOT` and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending.

Set up and run on a fresh machine:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the pytest tests of the measurement code, draws the tile
with Magic (`make layout`, into build/layout/) and runs
`signoff run signoff/rotpix.toml` and `signoff run signoff/rotpix_tile.toml`.
`make` alone runs the column bench at typical and prints its figures,
`make sim BENCH=noise CORNER=ff_3v6_70c` runs one bench at one corner, and
`make budget` prints the error budget. `make lag` runs the lag and ghost
bench at tt and ff_3v6_70c, and `make crossings` runs the block benches at
the crossings of the ranges; neither is part of CI, and their results are
recorded in doc/design_notes.rst. `.ci/run` installs what CI needs and runs
`make test`.

## 4. Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the parents |
| layout/ | the Magic script that draws the tile, and its picture script |
| benches/ | ngspice decks, the bench photodiode, the phases and the rig; benches/blocks/ has a deck per leaf block, and benches/crossings.toml the crossing corners |
| measure/ | post scripts of the benches (wrdata reading, fits, noise integrals) |
| model/ | the error budget |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest tests of the measurement code; tests/faults/ holds the planted faults |
| doc/ | design review table, design notes and the layout picture |
