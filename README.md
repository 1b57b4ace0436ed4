# rotpix

rotpix is a reset-noise-cancelling active pixel in a 2x2 tile with its column
readout, a hard block for an industrial machine-vision image sensor on IHP
SG13G2. It uses sg13_hv MOS devices and cap_cmim capacitors, runs from 3.0 to
3.6 V and 0 to 70 C, and cancels the reset sample of the sense node inside the
pixel ("Intra-Pixel Reset Noise Cancellation", section Principle of
Operation). A nanoamp NMOS source follower copies the sense node SN (C1,
7.6 fF) onto N2, which drives a 400 fF storage capacitor C2. The far plate N3
is clamped during reset and released after the reset switch opens, so the
kT/C1 sample is removed and N3 keeps kT/C2 while the conversion gain stays
that of C1.

## 1. Block diagram

The schematic below is marked with the cell that holds each part.

```
            rotpix_front               rotpix_buffer        rotpix_cancel            rotpix_out
  VRST   VBAR                         VDD                     VCLAMP (= VDD)          VDD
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
| rotpix_front | VDD VSS VRST VBAR RST_N PD SN | barrier XMBAR, reset switch XMRST (PMOS), C1 capacitor XMCAP (PMOS) |
| rotpix_buffer | VDD VSS SN VBN N2 | source follower, 10 nA load, CB 400 fF |
| rotpix_cancel | VDD N2 N3 VCLAMP CLAMP_N | C2 400 fF, clamp switch (PMOS) |
| rotpix_out | VDD VSS N3 SEL COL | output follower, row select |
| rotpix_colbias | VDD VSS IREF COL VBN | 4 uA column load and VBN from IREF (2 uA) |
| rotpix_sh | VDD VSS COL SH OUT | transmission gate, 2 pF cap_cmim |
| rotpix_pixel, rotpix_tile, rotpix_column | | parents with estimated wire loads |

VRST is a pin held 300 mV below VDD and VCLAMP is tied to VDD. Every row and
column line swings from VSS to VDD. A row is reset for one row time (4 us),
settles for five, integrates from clamp release for 75 to 2,500 row times and
is read in one row time, with the sample line high for its first 2 us.

## 2. Results

The table gives the worst figure over the three corners of the
specification (tt; ss, 3.0 V, 0 C; ff, 3.6 V, 70 C), from one
`signoff run signoff/rotpix.toml` of the schematic with estimated wire loads.
No layout is drawn yet, so no figure comes from an extracted netlist, and the
model rows are not built.

| figure | limit | worst | corner | source |
|---|---|---|---|---|
| tile and columns, pixels read wrong | 0 | 0 | all | schematic, bench column |
| reset noise (.noise estimate) | 15 e- rms | 32.4 e- rms (not met; 17.4 at tt) | ff_3v6_70c | schematic, bench noise |
| conversion gain | 12 to 18 uV/e- | 14.47 uV/e- | ff_3v6_70c | schematic, bench gain |
| linear swing | 0.8 V | 1.055 V | ss_3v0_0c | schematic, bench swing |
| INL | 1 % | 0.42 % | ss_3v0_0c | schematic, bench swing |
| settling, 2 us | 0.1 % | 0.110 % (not met) | ff_3v6_70c | schematic, bench settle |
| dark offset sigma, 30 samples | 10 mV | 7.91 mV | ff_3v6_70c | schematic, bench dark |
| dark drift over 10 ms | 5 mV | 0.65 mV | ff_3v6_70c | schematic, bench drift |
| pixel static power | 40 nW | 32.5 nW | tt | schematic, bench power |
| dynamic range | 69 dB | not built | | model |

The reset noise is dominated by the shot noise of the junction currents on
SN (27 e- at ff_3v6_70c), followed by the buffer and its bias. The open rows and their reasons are in
signoff/pending, and the design failures met so far in
doc/design_notes.rst.

## 3. Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending.

Set up and run on a fresh machine:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the pytest tests of the measurement code and
`signoff run signoff/rotpix.toml`. `make` alone runs the column bench at
typical and prints its figures, `make sim BENCH=noise CORNER=ff_3v6_70c`
runs one bench at one corner, and `make budget` prints the error budget.
`.ci/run` installs what CI needs and runs `make test`.

## 4. Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the parents |
| benches/ | ngspice decks, the bench photodiode, the phases and the rig; benches/blocks/ has a deck per leaf block |
| measure/ | post scripts of the benches (wrdata reading, fits, noise integrals) |
| model/ | the error budget |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest tests of the measurement code |
| doc/ | design review table and design notes |
