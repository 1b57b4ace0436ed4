=================
rotpix datasheet
=================

1. Design
=========

rotpix is a 2x2 tile of reset-noise-cancelling active pixels with its column
readout. It is a hard IP block for an industrial machine-vision image sensor
on IHP SG13G2, built from sg13_hv MOS devices and cap_cmim capacitors, and it
runs from 3.0 to 3.6 V and 0 to 70 C. A SystemVerilog sequencer drives the
row lines and the sample line from a 10 MHz clock at the logic supply.
Level shifters outside the IP take its outputs to the pixel supply.

Each pixel cancels the reset sample of its sense node inside the pixel
("Intra-Pixel Reset Noise Cancellation", section Principle of Operation).
Light reaches the sense node SN from the photodiode node PD through the
barrier XMBAR, and a PMOS switch resets SN to VRST. C1 is set by an NMOS
gate capacitor whose channel is at VSS, so it adds no junction to SN. A
nanoamp NMOS source follower copies SN onto N2, which drives one plate of
the storage capacitor C2 (four 9 x 9 um cap_cmim units, about 0.5 pF). A
PMOS clamp holds the far plate N3 at VCLAMP during reset and for five row
times after the reset switch opens. When the clamp releases, N2 already
carries the reset sample of SN (its kT/C1 noise and the turn-off kick), and
C2 stores it as charge. N3 then follows N2, so the read at N3 holds the
light signal and the kT/C2 noise of the clamp release, while the conversion
gain stays that of C1.

The barrier's gate G is driven by an inverting amplifier in the pixel. The
NMOS XMAMP (gate PD, drain G) and its PMOS load XMGLOAD (1.5 nA, gate VBP)
hold PD at XMAMP's gate-source voltage, so a change of light moves G and not
PD. PD moves 1.1 to 2.1 mV per decade of light at an amplifier gain of 40 to
55 (bench blk_front), so only a small share of the photodiode's charge has
to change before a new light level reaches SN (section 8). The load's source
and its n-well sit on the column's rail VGTOP, which caps G just above
its working range. G carries the NMOS gate capacitor XMGCAP (about 2.3 fF)
and about 7 fF of drawn wiring. While the global line PDSET is high, the
switch XMSET ties PD to G, which makes XMAMP a diode and puts PD at its set
point (section 3).

The output follower reads N3 onto the column line when its row is selected.
Each column has a 4 uA current-source load mirrored from a 2 uA reference
IREF, and the same mirror sets VBN, the 10 nA bias of the pixel buffers in
the column. A transmission gate samples the column onto a 2 pF cap_cmim hold
capacitor at OUT. CB on N2 (four 9 x 9 um units) limits the buffer's noise
bandwidth once N3 floats.

The column bias also makes VGTOP and VBP for the barrier amplifiers of its
column. A pixel copy (XMAREP with twelve barrier copies, XMBREP1 to
XMBREP12) runs each barrier copy at 0.125 nA, about four times the brightest
light of the shortest integration (28 pA). The copy's G level puts the rail
about 0.11 to 0.14 V above a pixel's G at 28 pA. XMDREP lifts that level by
a gate-source voltage, and the follower XMFOLLOW (0.5 uA from XMFSINK)
brings it back down onto VGTOP, which holds 0.6 pF (XCTOP). VBP is the diode
of eight copies of the pixel load (XMPREP1 to XMPREP8), fed 12 nA by eight
sinks XMPSINK1 to XMPSINK8, with 0.6 pF from VBP to VGTOP. The amplifiers of
a 1,024-row column would draw 1.5 uA from the rail and lower it by 47 to
56 mV (bench blk_colbias). That figure gives the rail's drop only: the
column is characterised with the two rows of one tile (section 2.3).

The block is made of the cells below, one SPICE file each in cells/.

==============  ======================================================================
cell            contents
==============  ======================================================================
rotpix_front    barrier XMBAR (NMOS, W/L 0.15/1 um), amplifier XMAMP (NMOS,
                0.4/0.6 um), load XMGLOAD (PMOS, 1/0.5 um, n-well at VGTOP),
                gate capacitor XMGCAP (NMOS, 1/0.5 um), PD set switch XMSET (NMOS,
                0.15/0.45 um), reset switch XMRST (PMOS, 0.15/0.6 um, n-well at
                VDD), C1 gate capacitor XMCAP (NMOS, 1/0.65 um)
rotpix_buffer   source follower (1/2 um), load (1/8 um, 10 nA from VBN), CB
rotpix_cancel   C2, clamp XMCLAMP (PMOS, 0.3/0.8 um)
rotpix_out      output follower (3.5/0.45 um), row select (12/0.45 um)
rotpix_colbias  reference diode, 4 uA column load, VBN from a 10 nA copy, 5.4 pF on
                VBN, VGTOP from a pixel copy and a follower, VBP from eight load
                copies (PMOS 1/0.5 um) and eight sinks (NMOS 0.25/8 um)
rotpix_sh       transmission gate, hold capacitor of two 25.5 x 25.5 um units
rotpix_tile     the four pixels, drawn in Magic by layout/rotpix_tile.tcl
==============  ======================================================================

The photodiode is not part of the IP. The benches model it at each PD pin
as 10 fF with a photocurrent and a dark current of 190 pA/cm2 over 25 um2 at
25 C, doubling every 8 C ("A CMOS Image Sensor Employing a Double Junction
Photodiode", Table 1), which gives 2.3 fA at 70 C.

2. Pins and levels
==================

2.1 Corners and levels
----------------------

The block is characterised at the three corners below.

============  =======  =======  ========  ==========  ========
corner        process  VDD (V)  temp (C)  passives    vdig (V)
============  =======  =======  ========  ==========  ========
tt            tt       3.3      27        typical     1.2
ss_3v0_0c     ss       3.0      0         worst case  1.08
ff_3v6_70c    ff       3.6      70        best case   1.32
============  =======  =======  ========  ==========  ========

Two project rows also run the fast corner at 3.0 V and 70 C, where
the off reset switch has its least gate margin (section 14).

The levels at each corner are given below, with the levels that the column
makes for the barrier amplifiers. VRST is fixed because the barrier drain
on SN leaks more with reverse bias. VCLAMP sits 0.2 V below VDD so that the
off clamp keeps a gate margin.

=====================  ==========  ==========  ==========  ========================================
level                  tt          ss_3v0_0c   ff_3v6_70c  note
=====================  ==========  ==========  ==========  ========================================
VDD                    3.3 V       3.0 V       3.6 V       tile and column supply
VRST                   2.7 V       2.7 V       2.7 V       fixed
VCLAMP                 3.1 V       2.8 V       3.4 V       VDD - 0.2 V
PDSET                  0 to 3.3 V  0 to 3.0 V  0 to 3.6 V  high at power-up only (section 3),
                                                           1 kOhm in the benches
IREF                   2 uA        2 uA        2 uA        into each column
VGTOP                  1.13 V      1.36 V      0.82 V      rotpix_colbias, two rows on the rail
VBP                    0.71 V      0.83 V      0.54 V      rotpix_colbias, two rows on the rail
PD set point           0.49 V      0.59 V      0.37 V      XMAMP's gate-source voltage (blk_front)
PD in the dark         0.48 V      0.57 V      0.37 V      held by the loop (model)
row lines, SH          0 to 3.3 V  0 to 3.0 V  0 to 3.6 V  1 kOhm and 10 ns edges in the benches
vdig                   1.2 V       1.08 V      1.32 V      sequencer supply
sequencer clock        10 MHz      10 MHz      10 MHz
=====================  ==========  ==========  ==========  ========================================

VGTOP and VBP are the levels of the column bench's operating point, and PD
in the dark is the model's hold level (``make signoff`` at commit d19ea87).
The PD set point comes from the block bench blk_front.

2.2 Tile pins
-------------

The tile (rotpix_tile) has the 27 pins below. Pixel XPrc sits in row r and
column c.

====================  ===========  ===============================================================
pin                   direction    function
====================  ===========  ===============================================================
VDD, VSS              supply       pixel supply and ground
VRST                  input        reset level of SN
VCLAMP                input        clamp level of N3
PDSET                 input        PD set line of the four pixels, high at power-up, low otherwise
RST_N0, RST_N1        input        reset switch of each row, active low
CLAMP_N0, CLAMP_N1    input        clamp of each row, active low
SEL0, SEL1            input        row select of each row, active high (NMOS switch)
VBN0, VBN1            input        buffer bias of each column, from rotpix_colbias
VGTOP0, VGTOP1        input        barrier amplifier rail of each column, from rotpix_colbias
VBP0, VBP1            input        barrier amplifier load bias of each column, from
                                   rotpix_colbias
COL0, COL1            output       column line of each column
PD00 to PD11          analog       photodiode node of each pixel, held by its amplifier
SN00 to SN11          probe        sense node of each pixel, for probing only (a load adds to C1)
====================  ===========  ===============================================================

2.3 Column pins
---------------

Each column (rotpix_column, holding rotpix_colbias and rotpix_sh) has the
pins below.

========  ===========  ==================================================================
pin       direction    function
========  ===========  ==================================================================
VDD, VSS  supply       column supply and ground
IREF      input        2 uA reference current into the column
COL       input        column line from the tile (0.5 pF of column wire in the benches)
VBN       output       buffer bias for the pixels of the column
VGTOP     output       rail of the barrier amplifiers of the column, drawn from VDD
VBP       output       load bias of the barrier amplifiers of the column
SH        input        sample line, high to track, 0 to VDD
OUT       output       held column output on 2 pF (10 fF probe load in the benches)
========  ===========  ==================================================================

The column is characterised with the two rows of one tile and 0.5 pF of
wire on COL. With the drain junctions of the unselected row selects of a
1,024-row column on COL, the steps miss the settling row of 0.1 % at 2 us,
so a longer column is not supported. No bench of the project runs a longer
column, so that case has no figure here.

2.4 Sequencer ports
-------------------

The sequencer (rtl/rotpix_seq.sv) has the ports below. All ports are at
vdig, and level shifters outside the IP take the outputs to 0 to VDD.

=================  =========  ===============================================================
port               direction  function
=================  =========  ===============================================================
clk                input      10 MHz clock
rst_n              input      reset, asserted asynchronously, released through two flip-flops
integration[11:0]  input      integration time in row times, values under 75 read as 75
row_reset_n[1:0]   output     to RST_N0 and RST_N1
row_clamp_n[1:0]   output     to CLAMP_N0 and CLAMP_N1
row_select[1:0]    output     to SEL0 and SEL1
sample             output     to SH of both columns
=================  =========  ===============================================================

Its parameters are set as follows.

===============  =====  ===================================
parameter        value  meaning
===============  =====  ===================================
ROWS             2      rows driven
ROW_CLOCKS       40     clocks per row time (4 us)
SAMPLE_CLOCKS    20     clocks of SH high in a read (2 us)
SETTLE_ROWS      5      row times from reset end to release
MIN_INTEGRATION  75     shortest integration in row times
===============  =====  ===================================

3. Operating sequence
=====================

One row is handled in four phases, each a whole number of 100 ns clocks, as
given below. The row time is 4 us (40 clocks).

=========  =====  =======  ====  ============================  =====================================
phase      RST_N  CLAMP_N  SEL   SH                            duration
=========  =====  =======  ====  ============================  =====================================
reset      low    low      low   low                           1 row time
settle     high   low      low   low                           5 row times (20 us)
integrate  high   high     low   low                           N row times, from clamp release
read       high   high     high  high for 2 us, then low       1 row time
=========  =====  =======  ====  ============================  =====================================

The row is reset again right after its read, so a frame lasts N + 7 row
times. The rows follow each other one row time apart (rolling shutter) and
are never selected together. Light that falls during reset and settle is
lost to the clamp.

The integration N runs from 75 to 4095 row times, that is 0.3 to 16.38 ms.
Row 0 takes the setting when it leaves reset, and row 1 copies row 0's value
when it leaves its own reset. A setting changed between the two rows' frame
starts therefore cannot put both rows on the column at once (design notes,
section 27). The figures of this datasheet are taken at integrations of up
to 10 ms (2,500 row times). Longer settings run, but their dark signal and
dark shot noise are not characterised.

While rst_n is low, from time 0, both rows are held in reset with their
clamps closed and SH high. SH is high because a held S/H output has no DC
path, and the operating point needs the S/H tracking. After release, row r
leaves its first reset r + 1 row times later, and SH stays high until the
first row time ends. From then on SH is high only for the first 2 us of
each read.

At power-up PDSET is held high (VDD) with the rows in reset, so XMSET ties
PD to G and each loop starts at its set point. PDSET must stay high until
the column biases VBN, VBP and VGTOP have settled after the supply and IREF
are up, and only then fall, over about 20 us, as in the benches, where it
falls from 1 us to 21 us. Released in 10 ns, XMSET's channel charge kicked
PD 30 to 47 mV down, and a lit pixel then had to remove about 400 e- that
the barrier put back on PD (design notes, section 33). The rows must stay
in reset for 1 ms after that fall, so that each pixel's loop settles in
its light before the first frame. PDSET stays low from then on. The
sequencer has no PDSET output, so the supply, IREF, PDSET and the release
of rst_n are ordered outside the IP.

The benches start from PDSET high at the operating point, because with PD
floating at femtoamps the loop has no DC solution that ngspice finds. At
that operating point the column biases are already up, so the benches'
PDSET times and the reset holds below count from settled biases, not from a
supply ramp. The benches hold the rows in reset for the times below. The
longer holds let the faintest lights and the dark pixels settle, because
the loop's time constant grows as the light falls.

============  ==========  ===================================================
bench         reset hold  reason
============  ==========  ===================================================
gain          200 us      lit pixel at about 1.6 pA
light_frames  1 ms        the power-up rule above
drift         5 ms        dark pixel that has run in the dark since power-up
light_sweep   5 ms        faintest levels of the sweep (0.01 of full scale)
column_long   6 ms        pixel at 1/20 of full scale, slowest at ss_3v0_0c
============  ==========  ===================================================

4. Electrical characteristics
=============================

The figures of this and the following sections come from one
``make signoff`` run of both configurations at commit d19ea87, unless a row
or a note names another run. The models configuration (signoff/rotpix.toml) ended SIGNOFF OPEN,
with the four light-response rows of signoff/pending as its only open
items, and the tile configuration (signoff/rotpix_tile.toml) ended SIGNOFF
PASS. The models configuration simulates the extracted tile with the column
blocks rotpix_colbias and rotpix_sh as schematics. Its transistor rows are
marked "extracted tile, schematic column" here, although signoff prints
them "on the schematic" because of the column blocks. The tile
configuration holds the extracted tile alone. Rows marked "model" come from
the model, which takes its stages, C1 and noise parameters from block decks
of the front, buffer, cancellation node, output follower and column at the
same corner, and which is compared with one whole-column transistor read at
mid-scale. Noise is a .noise estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient. Margin is the
distance from the worst corner to the limit, as a share of the limit.

4.1 Specification
-----------------

The rows of the specification are given below with their limits, the worst
corner and the spread over the three corners.

========================================  ================  =======  ==========  ================  =======  ================================  ======
figure                                    limit             worst    at          over the corners  margin   netlist                           bench
========================================  ================  =======  ==========  ================  =======  ================================  ======
reset noise, .noise estimate (e- rms)     at most 15        12.93    ff_3v6_70c  9.90 to 12.93     13.8 %   extracted tile, schematic column  noise
reset noise, stretch (e- rms)             at most 12        12.93    ff_3v6_70c  9.90 to 12.93     not met  extracted tile, schematic column  noise
conversion gain (uV/e-)                   12 to 18          14.93    ff_3v6_70c  14.93 to 14.98    16.8 %   extracted tile, schematic column  gain
linear swing (V)                          at least 0.8      1.290    ss_3v0_0c   1.290 to 1.420    61.2 %   extracted tile, schematic column  swing
INL over 0.8 V from the dark level (%)    at most 1         0.50     ss_3v0_0c   0.27 to 0.50      50.0 %   extracted tile, schematic column  swing
settling at 2 us, cases of section 9 (%)  at most 0.1       0.0642   ff_3v6_70c  0.0482 to 0.0642  35.8 %   extracted tile, schematic column  settle
dark offset sigma, 30 samples (mV)        at most 10        5.26     ff_3v6_70c  4.67 to 5.26      47.4 %   extracted tile, schematic column  dark
dark drift over 10 ms (mV)                at most 5 at ff   1.79     ff_3v6_70c                    64.1 %   extracted tile, schematic column  drift
pixel static power (nW)                   at most 40 at tt  35.6     tt                            10.9 %   extracted tile, schematic column  power
dynamic range (dB)                        at least 69       69.10    ss_3v0_0c   69.10 to 69.79    0.10 dB  model                             model
dynamic range, stretch (dB)               at least 72       69.10    ss_3v0_0c   69.10 to 69.79    not met  model                             model
model agreement (% of linear swing)       at most 0.5       0.230    ss_3v0_0c   0.203 to 0.230    53.9 %   model                             model
========================================  ================  =======  ==========  ================  =======  ================================  ======

The conversion gain's worst corner in signoff is ff_3v6_70c, 24.4 % above
12 uV/e-, and its least margin lies at tt, where 14.98 uV/e- is 16.8 %
below 18 uV/e-. The model agrees with the transistor read within 0.221 %
(tt), 0.230 % (ss_3v0_0c) and 0.203 % (ff_3v6_70c) of the linear swing,
and its dynamic range at each corner is given in section 7.

4.2 Function and crossing rows
------------------------------

The rows below hold the whole circuit at every corner and keep the crossing
of fast and hot with the low supply. A failure count is the number of
pixels of the tile that read out wrong.

=======================================  ==========  ==========  =========  ==========  =================================  ===========
row                                      limit       tt          ss_3v0_0c  ff_3v6_70c  netlist                            bench
=======================================  ==========  ==========  =========  ==========  =================================  ===========
function_typical, failures               at most 0   0                                  extracted tile, schematic column   column
function, failures                       at most 0   0           0          0           extracted tile, schematic column   column
function_10ms, failures                  at most 0   0           0          0           extracted tile, schematic column   column_long
tile_function, failures                  at most 0   0           0          0           extracted tile (rotpix_tile.toml)  column
dark_drift_3v0, ff at 3.0 V, 70 C (mV)   at most 5                          4.55        extracted tile, schematic column   drift
reset_noise_3v0, ff at 3.0 V, 70 C (e-)  at most 15                         14.03       extracted tile, schematic column   noise
=======================================  ==========  ==========  =========  ==========  =================================  ===========

The two crossing rows have 9.1 % and 6.5 % of margin.

The column bench runs the SystemVerilog sequencer inside ngspice through
d_cosim (Icarus) over frames of 75 and 150 row times. The column_long
bench holds both rows in reset for 6 ms and then runs frames of 0.3 and
10 ms on PWL phases. Both count a failure where a gain leaves 12 to
18 uV/e-, where more than 2 mV of the injected charge is left, where a dark
pixel moves more than 5 mV or where the dark levels lie more than 2 mV
apart. The column bench also fails a read more than 0.2 us off the phase
table.

Both benches print the figures below beside their failure counts
(extracted tile, schematic column). A gain is taken from the extra charge
of the longer frame, and a dark pixel's move is counted beyond the
photodiode's own dark signal.

======================================================  =======  =========  ==========  ===========
figure                                                  tt       ss_3v0_0c  ff_3v6_70c  bench
======================================================  =======  =========  ==========  ===========
75 aC put on SN01 before release, uncancelled (mV)      7.19     7.23       7.08        column
fall of SN01 over the injection (mV)                    9.20     9.30       9.10        column
the same charge left after cancellation (mV)            0.331    0.185      0.444       column
move of the dark pixel 10 (mV)                          0.087    -0.059     0.182       column
conversion gain, pixel 00 at 3/4 full scale (uV/e-)     15.37    15.45      15.12       column
conversion gain, pixel 11 at full scale in 300 us       15.00    15.03      14.88       column
dark levels of pixels 01 and 10, spread (mV)            0.262    0.215      0.319       column
read time against the phase table (ns)                  6.0      6.0        6.0         column
conversion gain, pixel 00 at 1/20 full scale, 10 ms     14.64    14.30      13.74       column_long
conversion gain, pixel 10 at 3/4 full scale, 10 ms      14.89    14.85      14.72       column_long
charge left after cancellation (mV)                     0.063    0.063      0.037       column_long
move of the dark pixel 01 between the frames (mV)       3.95     2.78       -0.29       column_long
dark levels of the four pixels, spread (mV)             0.173    0.117      0.271       column_long
N3 time constant, lower bound (s)                       12.4     154        26.7        column_long
======================================================  =======  =========  ==========  ===========

The column_long spread is the wider of its two frames. N3 of the
saturated pixel 11 moves by under 1 mV over the 7 ms that give its time
constant, which is at the resolution of the 10 ms benches, so the time
constants are lower bounds.

Pixel 00 at 1/20 of full scale reads 1.7 % (tt), 3.7 % (ss_3v0_0c) and
6.6 % (ff_3v6_70c) below pixel 10 at 3/4 of full scale in the same 10 ms
frame. With the DC barrier and the 4 um row select it read 3 % low at
ff_3v6_70c, which the switch's drop near the dark level explained (design
notes, sections 12 and 40). The 12 um select has not removed the
shortfall, and its cause is not isolated in this run (section 4.4,
small_signal_error_pct).

4.3 Light-response rows
-----------------------

The models configuration also holds the rows below on the pixel's answer
to changing light. They are not rows of the specification, and their
limits are aims. Each compares a pixel with its steady signal or dark
level, in frames on the extracted tile with the schematic column
(section 8). Four rows are open. They stand in signoff/pending with their
reasons, each after three recorded attempts (section 4.4).

======================  ==========================================================  ============  =====  =========  ==========  ============  =====
row                     figure                                                      aim           tt     ss_3v0_0c  ff_3v6_70c  bench         state
======================  ==========================================================  ============  =====  =========  ==========  ============  =====
ghost_pct               dark frame after 1/4 of full scale (% of that signal)       at most 3     1.53   1.15       2.44        light_frames  met
first_frame_pct         first frame at 1/4 of full scale after one dark frame       at least 97   97.2   97.5       97.4        light_frames  met
                        (% of steady)
strobe_pct              100 us strobe of 1/4 of full scale after 1 s of dark        at least 95   22.8   19.2       98.5        light_frames  open
                        (% of its charge)
recovery_dark_pct       dark frame after two frames at 20 pA (% of 1/4 of full      at most 3     0.12   0.25       0.05        light_frames  met
                        scale)
recovery_half_pct       half-scale frame after two frames at 20 pA (% of steady)    97 to 103     91.3   85.8       98.8        light_frames  open
powerup_pct             first frame after power-up from PD and G at either rail,    97 to 103     100.8  100.9      100.7       light_frames  met
                        worst of four starts (% of steady)
linearity_pct           EMVA 1288 linearity error, 5 to 95 % of saturation (%)      at most 1     1.47   1.59       2.04        light_sweep   open
small_signal_error_pct  gain about 1/50 against the gain about 1/4 of full scale    at most 1     1.49   10.1       2.01        light_sweep   open
                        (% of gain)
step_damping            least damping of G over light steps up to 2 pA              at least 0.5  0.75   0.71       0.87        light_step    met
step_delivered_pct      charge delivered to SN in the frame through 20 pA           95 to 105     98.5   98.6       98.5        light_step    met
                        (% of charge)
======================  ==========================================================  ============  =====  =========  ==========  ============  =====

The linearity error follows EMVA Standard 1288 (Release 3.1, linearity),
with a weighted line fitted between 5 and 95 % of the saturation signal.

4.4 Figures not met
-------------------

The stretch rows are printed and gate nothing. The reset-noise stretch of
12 e- is not met at ff_3v6_70c (12.93 e-) or at ff, 3.0 V, 70 C
(14.03 e-). The barrier amplifier's part of 5.50 e- costs it, as the total
at ff_3v6_70c would be 11.7 e- without that part (section 5).

The dynamic-range stretch of 72 dB is not met. Its best figure is
69.79 dB at ff_3v6_70c and its worst 69.10 dB at ss_3v0_0c, 0.10 dB above
the binding row. For comparison, the model gave 70.07 to 70.96 dB with the
DC barrier (``make signoff`` at commit 8cb7c40). The linear swing in
electrons is smaller now, because the conversion gain rose when PD's share
left C1 (section 6) and the linear swing at ss_3v0_0c fell from 1.335 to
1.290 V. The noise floor is led by the shot noise of the currents on SN,
25.4 to 25.8 e- of a floor of 29.8 to 30.9 e- (section 7), as it was with
the DC barrier. The junctions on SN are at their minimum width already and
have not changed since (design notes, section 11).

Four light-response rows are open:

- strobe_pct. The kit's PSP model gives each MOS a fixed drain-source
  conductance of about 1 fS. Across the off barrier it carries about 2 fA
  from SN into PD, more than the photodiode's dark current at 27 C and at
  0 C, and no gate voltage turns it off. In a long dark PD therefore climbs
  above its set point while G falls to 0 V, and a strobe must first remove
  that charge. After 1 s in the dark PD stands at 0.58 V (tt) and 0.67 V
  (ss_3v0_0c), about 0.1 V above the level at which the loop holds it in
  the dark (section 2.1), and G is near 2 mV. At 70 C the dark current
  holds PD at 0.37 V. After two dark frames from power-up the same strobe
  delivers 94.5 % (tt), 91.3 % (ss_3v0_0c) and 100.2 % (ff_3v6_70c) of
  its charge, printed as strobe_frames_pct (design notes, section 38).
- recovery_half_pct. At the reset after a saturated frame the barrier
  refills PD from the rail faster than G can fall, and PD is left above its
  set point (section 8). An SN floor that keeps the barrier delivering the
  light after saturation is the likely fix. It needs a level and a device
  on SN and is not built (design notes, section 37).
- linearity_pct. The active barrier delivers charge until the column chain
  compresses, so the levels near 95 % of saturation read up to 1.9 % below
  the fit line at tt. An SN floor would also end the delivery before the
  compression (design notes, section 39).
- small_signal_error_pct. The 12 um row select cures the switch's drop near
  the dark level (0.84 % in a schematic run at tt). The rest, largest at 0 C,
  is not isolated. The loop's time constant at 1/100 of full scale is about
  40 ms, so the sweep's 5 ms hold may leave its faintest levels unsettled
  (design notes, section 40).

The design aimed at a gross junction current on SN of at most 6 fA at
ff_3v6_70c, or 19 e- of shot noise over 10 ms, which is not a row of the
specification. It is not met. At 70 C and ff_3v6_70c the model gives
6.54 fA of junction current on SN and 10.68 fA gross with the barrier's
channel, whose shot noise over 10 ms is 25.8 e- (section 10). The noise
bench's dark_shot_e also holds the devices on PD and G and the barrier's
channel noise at the photodiode's dark current (section 5), so it does not
compare with the aim. The drawn drains on SN are larger than the
schematic's default geometry, because the contact needs a wider diffusion
than a 0.15 um channel.

5. Noise
========

The noise bench runs .noise at the release state and at the read state,
with the row lines at quiet DC levels and PDSET low. The clamp switch at N3
in the release state gives the kT/C2 sample. Two front runs take the
current noise into SN, pinned at its release level, and put it back on the
floating SN through the admittance that SN sees. Every source ahead of the
clamp is weighted by 2(1 - cos 2 pi f 10 ms) in the read state, so the
cancelled kT/C1 is not counted. The output follower, the column load and
the sample switch are read once, so no difference stops their 1/f noise at
low frequency. They are integrated from 1 Hz, a lower bound that the bench
prints as noise.read_once_from_hz, and the total from 0.1 Hz is printed
beside noise.total_e as noise.total_from_0p1hz_e. The bench refers its
figures to C1 by the conversion gain that it measures in the same deck.

The parts are sorted by mechanism, so the channel noise of the off reset
switch and the off clamp counts as reset noise in the kT/C2 part. The
noise of the barrier amplifier (XMAMP, XMGLOAD, XMGCAP, XMSET and the
column's makers of VGTOP and VBP) is read noise inside noise.total_e. It
reaches SN by two routes, which the bench prints apart:

- the G part (noise.g_e), through G and the barrier's gate-drain overlap of
  0.030 to 0.047 fF, at release and again at read
- the PD part (noise.pd_e), through PD, whose set point moves with the
  amplifier's input noise

The PD part grows with the photodiode's capacitance, which is the user's,
so it is also printed per fF (noise.pd_e_per_ff). A second front run with
10 fF more on PD separates the two routes. The barrier's channel noise
at the photodiode's dark current is the shot noise of that current, and it
is counted as dark current.

The parts are given below in e- rms referred to C1, each a .noise estimate
of the noise bench on the extracted tile with the schematic column.

=================================================  =====  =========  ==========  ===============
part                                               tt     ss_3v0_0c  ff_3v6_70c  ff, 3.0 V, 70 C
=================================================  =====  =========  ==========  ===============
kT/C2 sample, off clamp and reset switch           3.72   3.37       4.24        6.77
buffer thermal                                     7.12   6.40       8.13        8.19
buffer 1/f over a 10 ms integration                3.72   3.59       3.94        3.98
output follower, column load and mirror            5.27   4.94       5.78        5.79
column sample                                      1.76   1.63       1.99        2.06
barrier amplifier, G part (g_e)                    2.33   2.24       4.56        4.56
barrier amplifier, PD part (pd_e)                  0.93   0.90       3.08        3.08
barrier amplifier, both parts                      2.51   2.41       5.50        5.50
total (total_e)                                    10.75  9.90       12.93       14.03
total with the read-once parts from 0.1 Hz         10.86  10.02      13.04       14.13
PD part per fF of photodiode (e-/fF)               0.09   0.09       0.31        0.31
dark shot noise over 10 ms (dark_shot_e)           8.54   6.15       26.66       22.70
=================================================  =====  =========  ==========  ===============

The noisiest of the three corners is ff_3v6_70c, where the barrier
amplifier's part more than doubles. At ff, 3.0 V, 70 C the off reset
switch has less gate margin, and the kT/C2 part rises from 4.24 to 6.77 e-.
Integrating the read-once parts from 0.1 Hz in place of 1 Hz raises the
totals by 0.7 to 1.2 %.

The amplifier's 1/f noise, its load's and that of the column's load diode
led the amplifier part on the first extraction. XMAMP is therefore 0.4 um
wide and XMGLOAD 1 um wide, and the diode that makes VBP is eight copies of
the pixel load, which lowers its noise, shared by the whole column, by the
root of 8 (design notes, section 36). At ff_3v6_70c the 1/f noise of XMAMP
(4.33 e-) and of XMGLOAD (2.23 e-) still lead the amplifier part.

Dark current is not reset noise. Its shot noise grows with integration time
and temperature, and the bench prints it apart as dark_shot_e, outside the
total. dark_shot_e holds the junction and gate shot noise of the devices on
SN, PD and G and the barrier's channel noise at the photodiode's dark
current, each at the corner's temperature. The photodiode's dark current
itself is noiseless in the bench.

The model computes the same parts from its own block decks, as given below
(model bench, e- rms referred to C1). Its read noise lies 0.8 to 1.0 e-
below the noise bench's total, mostly in the buffer's thermal part. The
model's dark shot noise is taken at 70 C at every corner, as the dynamic
range requires (section 7).

=================================================  =====  =========  ==========
part (model)                                       tt     ss_3v0_0c  ff_3v6_70c
=================================================  =====  =========  ==========
kT/C2 sample, off clamp and reset switch           3.64   3.29       4.19
buffer thermal                                     6.01   5.41       6.90
buffer 1/f over a 10 ms integration                3.62   3.49       3.86
output follower, column load and mirror            4.99   4.67       5.52
column sample                                      1.64   1.52       1.86
barrier amplifier, G part (g_e)                    2.41   2.30       4.45
barrier amplifier, PD part (pd_e)                  0.90   0.87       2.90
read noise (read_noise_e)                          9.84   9.08       11.92
shot noise of the SN currents at 70 C, 10 ms       25.41  25.81      25.82
photodiode dark shot noise at 70 C, 10 ms          12.10  12.10      12.10
=================================================  =====  =========  ==========

6. Conversion gain and transfer
===============================

The gain bench takes the column change between two integration lengths under
a steady photocurrent, about 10,000 e- apart. The swing bench ramps the
photocurrent past the end of the linear range and fits a line of column
output against SN. Their figures are given below (extracted tile, schematic
column). The first three give the conversion gain, linear swing and INL
rows of section 4.1. The linear swing is the largest output range from the
dark level whose INL stays within 1 % of that range, so over the whole
linear swing the INL stands just within 1 %. The INL row is taken over the first
0.8 V of output from the dark level, in % of 0.8 V.

======================================  ======  =========  ==========  =====
figure                                  tt      ss_3v0_0c  ff_3v6_70c  bench
======================================  ======  =========  ==========  =====
conversion gain (uV/e-)                 14.98   14.95      14.93       gain
linear swing (V)                        1.365   1.290      1.420       swing
INL over 0.8 V from the dark level (%)  0.39    0.50       0.27        swing
C1 from the gain and chain (fF)         7.30    7.24       7.39        gain
chain gain, SN to OUT                   0.683   0.676      0.688       gain
dark level at OUT (V)                   2.104   1.766      2.450       swing
======================================  ======  =========  ==========  =====

With the DC barrier the conversion gain was 14.31 to 14.47 uV/e-
(``make signoff`` at commit 8cb7c40), against 14.93 to 14.98 uV/e- now. As SN fell, the barrier's drain-induced barrier
lowering moved PD, and PD's 10 fF took a share of every electron, about
1.6 fF of apparent C1. The loop now holds PD, so C1 is the capacitance on
SN alone, set with the C1 gate capacitor at 1/0.65 um (design notes,
section 34).

The model composes its transfer from the block decks of the front, buffer,
cancellation node and output follower. Its stage figures are given below
(model bench).

=============================================  ======  =========  ==========
figure (model)                                 tt      ss_3v0_0c  ff_3v6_70c
=============================================  ======  =========  ==========
conversion gain (uV/e-)                        15.03   15.06      14.84
C1 (fF)                                        7.37    7.29       7.52
buffer gain, N2 over SN                        0.838   0.833      0.842
coupling gain, N3 over N2                      0.980   0.982      0.978
output follower gain, OUT over N3              0.842   0.837      0.845
chain gain, SN to OUT                          0.692   0.685      0.696
linear swing (V)                               1.360   1.285      1.415
ramp INL over 0.8 V from the dark level (%)    0.32    0.37       0.28
C2 (fF)                                        498     546        449
N2 to ground without C2 (fF)                   515     564        467
column line (fF)                               550     550        550
hold capacitor and probe (fF)                  1,969   2,164      1,774
sample switch on (kOhm)                        1.65    2.15       1.36
output follower and row select at COL (kOhm)   12.6    12.0       13.7
N2 time constant, N3 clamped (us)              2.97    2.91       3.13
N2 time constant, N3 floating (us)             1.54    1.50       1.63
buffer current (nA)                            9.30    9.58       9.07
column current (uA)                            4.15    4.07       4.25
sample pedestal at the dark level (mV)         1.31    0.43       2.58
=============================================  ======  =========  ==========

.. image:: transfer.png

Column transfer and ramp INL of the model at tt and ff_3v6_70c, for an
integration of 602 us. The INL curve runs over the whole linear swing, in %
of that swing, and its legend gives the INL over 0.8 V. Drawn by
model/plots.py (``python3 -m model.plots``) from the model records of
``make signoff`` at commit d19ea87
(build/signoff/rotpix/spec/model/ff_3v6_70c and tt).

7. Photon transfer and dynamic range
====================================

The dynamic range (dr_db) is the linear swing in electrons over the read
noise, the shot noise of the SN junction currents and the photodiode's dark
shot noise, added in quadrature, at 70 C and a 10 ms integration. That is
the specification's definition. The linear swing is measured against SN.
The model records this noise floor as floor_e in its model.json. The light
sweep also measures the saturation capacity from light (saturation_e). With
the DC barrier a light ramp saturated near 80,000 e-, where the barrier's
knee ended the charge delivery (design notes, section 39). The active
barrier delivers charge until the column chain compresses, so the
saturation capacity lies above the linear swing in electrons at the three
corners. The figures are given below.

==================================================  =======  =========  ==========  ==================
figure                                              tt       ss_3v0_0c  ff_3v6_70c  bench
==================================================  =======  =========  ==========  ==================
linear swing in electrons, swing_e (e-)             90,462   85,275     95,370      model
noise floor at 70 C and 10 ms, floor_e (e- rms)     29.82    29.91      30.91       model
dynamic range, dr_db (dB)                           69.64    69.10      69.79       model
saturation capacity from light, saturation_e (e-)   103,851  98,995     112,022     light_sweep
dynamic range to the saturation capacity (dB)       70.84    70.39      71.19       light_sweep, model
==================================================  =======  =========  ==========  ==================

The dynamic range to the saturation capacity is 20 log10(saturation_e /
floor_e) at each corner, with saturation_e from the light_sweep bench and
floor_e from the model's record, both of the same run. It is not the
specification's dynamic range, which takes the linear swing, and it stays
below the 72 dB stretch. The floor holds the read noise, 9.1 to 11.9 e-,
and the shot noise of the SN currents and of the photodiode's dark current,
25.4 to 25.8 e- and 12.1 e- (section 5).

The fluctuation of the photodiode does not add to the photon shot noise in
steady light. The barrier emits each electron at a rate set by the charge
held on PD and G, so it passes the arrivals on as a Poisson stream, and the
charge delivered in an integration has a variance of qIT (design notes,
section 28). The photon transfer curve draws it as a reference line only.

.. image:: ptc.png

Photon transfer of the model at tt and ff_3v6_70c with dark shot noise at
70 C and 10 ms. Drawn by model/plots.py (``python3 -m model.plots``) from
the model records of ``make signoff`` at commit d19ea87
(build/signoff/rotpix/spec/model/ff_3v6_70c and tt).

8. Lag and ghost
================

With its gate at a DC level, the barrier ran in weak inversion, and PD had
to move by n UT ln(I2/I1) before a new light level reached SN. That left
C_PD UT behind for each factor of e of light, about 1,600 e- at 10 fF and
27 C, and a dark frame after 1/4 of full scale read 27 % of that signal
(design review, section 5, B1). The active barrier holds PD, which moves
only UT ln(I2/I1)/(1 + A/n), with A = gm r_out of the amplifier and n the
barrier's slope factor. The charge left behind for each factor of e of light
is then::

    Q = C_P UT / (1 + A/n) + C_PG n UT + C_GD n UT

C_P is the capacitance on PD (the photodiode and XMAMP's gate), C_PG the
capacitance between PD and G, and C_GD the capacitance between G and SN,
mostly the barrier's gate-drain overlap. A higher gain removes only the
first term. The reset that ends a lit frame also raises SN, N2 and N3 by
that frame's signal, and their capacitance to PD puts a kick on PD that the
barrier then need not refill. The model takes A and n from a sweep of PD
with the loop closed, and the capacitances from its device copies and the
extracted wiring. Its figures at a light of 1/4 of full scale (0.214 pA)
are given below (model bench).

==================================================  =====  =========  ==========
figure (model)                                      tt     ss_3v0_0c  ff_3v6_70c
==================================================  =====  =========  ==========
amplifier gain A                                    50.5   51.7       47.2
barrier slope factor n                              1.25   1.23       1.29
PD move per factor of e of light (UT)               0.024  0.023      0.027
C_P, on PD (fF)                                     13.13  13.13      13.14
C_PG, between PD and G (fF)                         0.235  0.232      0.239
C_GD, between G and SN (fF)                         0.052  0.051      0.052
charge left per factor of e of light, Q (e-)        109    96         134
dark frame after 1/4 of full scale, ghost_pct (%)   1.90   1.52       2.09
==================================================  =====  =========  ==========

The model's ghost lies within 0.4 points of the light_frames bench at each
corner (section 4.3).

The loop has two poles. PD's pole, I/(n UT C_P), moves with the light I.
G's pole, 1/(r_out C_G), is set by the amplifier's output resistance and
the capacitance on G (XMGCAP and the wiring, about 9 fF). The step of G is
damped at 0.5 when G's pole lies above PD's by the loop gain A/n, so the
damping falls as the light grows, and a higher gain or more capacitance on
G lowers it. Less capacitance on G raises the noise of G on SN (section 5).
The row step_damping judges the steps up to 2 pA, and the 20 pA step is
judged by the charge it delivers in its frame (step_delivered_pct). The
light_step bench gives the damping of each step below.

=================  =====  =========  ==========
step of light      tt     ss_3v0_0c  ff_3v6_70c
=================  =====  =========  ==========
0.2 pA to 2 pA     0.75   0.71       0.87
2 pA to 20 pA      0.44   0.42       0.50
20 pA to 2 pA      0.36   0.31       0.49
2 pA to 0.2 pA     0.86   0.85       0.87
=================  =====  =========  ==========

The steps between 1 fA and 0.2 pA show no overshoot.

After a saturated frame SN sits near PD, the loop has lost control and G
stands at the rail. At the next reset the barrier refills PD at the rail's
current until PD passes its set point, and G can only fall at XMAMP's
excess current over C_G. PD then overshoots its set point by delta, which
follows::

    delta exp(delta / n UT) = I_max C_G dG / (I_A C_P)

I_max is the barrier current at the rail, dG the fall of G and I_A the
amplifier current. VGTOP is held just above G's working range to keep I_max
small (section 1), and the next frame's light first has to remove the charge
left on PD (recovery_half_pct, section 4.4). At power-up PDSET puts PD at
its set point, and the 1 ms hold in reset lets G settle in the light before
the first frame (powerup_pct).

Three benches record the light response on the extracted tile with the
schematic column, each signal read at the column against the same pixel's
dark level and steady signal. Full scale is 0.8 V at 15 uV/e-
(53,300 e- in a 10 ms frame).

- light_frames holds the rows in reset for 1 ms after PDSET falls and runs
  up to three 10 ms frames per case. Its cases step between 1/4 of full
  scale and dark, run two frames at 20 pA before a half-scale or a dark
  frame, strobe 1/4 of full scale for 100 us in a frame, and start the
  pixels from PD and G at either rail. A last case strobes after 1 s in reset
  in the dark, without the 1 ms hold.
- light_sweep holds each pixel at one of 16 levels from 0.01 to 2.8 full
  scales after a 5 ms hold in reset. It gives the linearity error, the
  saturation capacity, the ghost of twelve of the levels in the next dark
  frame and the gain about 1/50 of full scale against the gain about 1/4.
- light_step takes pixel 00 from 1 fA to 0.2 pA, 2 pA, 20 pA for 100 us
  and back. It reads the damping of G from its overshoot and the charge
  delivered to SN in the 20 pA frame through a calibration case.

The three benches run in ``make signoff``. ``make light`` runs them alone
at tt and ff_3v6_70c into build/light/, and ``make light-plots`` draws the
two plots below from such records. The plots shown were drawn by the same
script from the records of the sign-off run.

.. image:: light_steps.png

PD, as its move from the start, and G of pixel 00 over the light steps of
light_step at tt and ff_3v6_70c. Drawn by measure/light_plots.py
(``python3 -m measure.light_plots``) from the light_step records of
``make signoff`` at commit d19ea87.

.. image:: ghost.png

First dark frame after a frame of steady light, as a share of that light's
signal, against the light of the frame before, from the levels of
light_sweep at tt and ff_3v6_70c with the 3 % aim. Drawn by
measure/light_plots.py (``python3 -m measure.light_plots``) from the
light_sweep records of ``make signoff`` at commit d19ea87.

The DC barrier's lag records, and a barrier reset by fill and spill that
was tried and not adopted, are kept in the design notes, section 21.

9. Settling
===========

The settle bench alternates dark and bright rows for a column step of at
least 0.8 V into the 2 pF hold capacitor, and compares the value held 2 us
after select with the value after 20 us. It takes a falling step, a rising
step and equal levels on both rows, and the worst of the three is the
settling row of section 4.1. Inside the pixel, the output follower takes
charge from N3 on select, and the buffer restores N2 through CB. The
follower is drawn at the shortest length for its area, so that it takes
little charge (design notes, section 17). The row select is now 12 um
wide, which triples its drain on COL.

The single cases are given below (extracted tile, schematic column).

==================================  ======  =========  ==========
figure                              tt      ss_3v0_0c  ff_3v6_70c
==================================  ======  =========  ==========
column step (V)                     0.848   0.844      0.852
falling step error at 2 us (%)      0.0273  0.0251     0.0303
rising step error at 2 us (%)       0.0420  0.0370     0.0470
equal levels on both rows (%)       0.0559  0.0482     0.0642
N3 step on select at 2 us (mV)      1.69    1.42       2.04
N3 step on select at 20 us (mV)     1.96    1.17       2.35
==================================  ======  =========  ==========

The table's falling step reads pixel 10 a second time, 8 us after its first
read, so its output follower's source already stands at the bright level. A
bright pixel read once after its integration, as the sequencer reads it,
settles more slowly than every case of the table; the settle bench does not
measure that case, and its figure is not recorded here. With the DC barrier and
the 4 um row select the falling step was the worst case, at 0.0693 % at
ff_3v6_70c (``make signoff`` at commit 8cb7c40).

10. Dark offset and drift
=========================

The dark bench reads the dark level of one pixel at its column output after
an integration of 75 row times, over 30 fixed-seed mismatch samples. The
drift bench holds pixel 00 in reset for 5 ms from its operating point
(section 3), then reads its column dark level 10 us and 10 ms after release
with the photodiode's dark current off. Its figures are the drift rows of
sections 4.1 and 4.2, 1.79 mV at ff_3v6_70c and 4.55 mV at ff, 3.0 V, 70 C.
The dark offset is given below (extracted tile, schematic column, unless
the model is named).

=====================================  ======  =========  ==========  =====
figure                                 tt      ss_3v0_0c  ff_3v6_70c  bench
=====================================  ======  =========  ==========  =====
dark offset sigma, 30 samples (mV)     4.98    4.67       5.26        dark
output follower mismatch alone (mV)    4.83    4.80       4.86        model
=====================================  ======  =========  ==========  =====

A 30-sample sigma is known to about 15 % at best. The sigma of 30 fixed
seeds at one position in the netlist ranged from 5.4 to 10.3 mV over 120
positions with the DC barrier (design notes, section 17). Differences under
about 1 mV over a 10 ms integration are numerical with the project's
simulator options (design notes, section 23).

After PDSET falls, G stands at PD's level, where the barrier conducts a few
fA at 70 C and the fast corner. With no dark current the loop's dark state
lies about 0.1 V lower, so the loop relaxes toward it as 1/t and puts
charge on SN. With the photodiode's dark current (2.3 fA at 70 C) the dark
state lies close to the set state. The drift bench therefore reads a pixel
that has run in the dark for 5 ms. Released 24 us after start, with no
hold, the pixel drifted 4.44 mV at ff_3v6_70c and 6.89 mV at ff, 3.0 V,
70 C in an earlier run with the active barrier (design notes, section 35),
above the limit at 3.0 V. With PDSET falling before the column biases are
up (section 3), the first frame after the 1 ms hold fails the drift row at
ff, 3.0 V, 70 C. No bench of the project starts from a supply ramp, so
that case has no figure here.

The drift row is judged at ff only. The dark pixel 01 of the column_long
bench, with the photodiode's dark current on, moves 3.95 mV (tt),
2.78 mV (ss_3v0_0c) and -0.29 mV (ff_3v6_70c) beyond its dark signal
between its 0.3 ms and 10 ms frames (section 4.2), within that bench's
5 mV.

The drift follows the net current on SN and the dark shot noise follows
the gross current. The model gives the current of each device on SN at
70 C with each corner's process and supply, as below (model bench, fA,
positive out of SN). XMCAP and the buffer's follower carry none.

=====================================  ======  =========  ==========
current on SN at 70 C (fA)             tt      ss_3v0_0c  ff_3v6_70c
=====================================  ======  =========  ==========
reset switch XMRST, junction           -3.56   -1.93      -5.23
reset switch XMRST, channel            0.016   0.018      0.020
barrier XMBAR, junction                1.37    1.44       1.31
barrier XMBAR, channel                 5.40    7.28       4.13
net                                    3.23    6.81       0.22
gross                                  10.35   10.67      10.68
=====================================  ======  =========  ==========

11. Power
=========

The power bench averages the tile supply, reset-level and clamp-level
currents and the barrier amplifiers' rail over 250 us of integration while
both rows run the normal sequence, and shares the power among the four
pixels. The rail is drawn from VDD in the column, and the rig passes each
VGTOP through an ammeter, because that current belongs to the pixels. The
figures are given below (power bench at tt, extracted tile, schematic
column).

==============================================  ======  =====
figure                                          tt      bench
==============================================  ======  =====
pixel static power during integration (nW)      35.6    power
of which the barrier amplifiers' rail (nW)      4.99    power
==============================================  ======  =====

The specification sets the power row at tt only. Each VGTOP carries
3.02 nA for its two pixels, so the rail's share is the amplifier's 1.5 nA
at 3.3 V. For comparison, the DC barrier's sign-off read 30.7 nW
(``make signoff`` at commit 8cb7c40). The power of the column (IREF, the
column load, the rail follower and the bias copies) is not measured by any
bench.

12. Sequencer
=============

The sequencer is checked in Icarus by a self-checking bench against a
reference model of the phase table. A reset test, which fails on any unknown
output, runs on the RTL and on the Yosys netlist (3,486 checks each). Their
figures are given below (bench seq).

=================================  ======  ============  =====================
figure                             value   limit         row
=================================  ======  ============  =====================
failed checks, of 399,012          0       at most 0     sequencer_bench
unknown outputs after reset        0       at most 0     sequencer_reset
longest integration (ms)           16.38   at least 10   sequencer_integration
shortest row time (us)             4       at most 4     sequencer_row_time
=================================  ======  ============  =====================

The sequencer goes through the stock OpenROAD flow on ihp-sg13g2 by one
script (flow/run.sh). It is timed on the parasitics of the final layout at
the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, with a
derate of 0.95 early and 1.05 late, 0.2 ns of setup and 0.05 ns of hold
uncertainty, and 20 ns of input and output delay on a 100 ns clock. The
figures of the routed block are given below (bench flow).

==========================================  ==============================
figure                                      value
==========================================  ==============================
die                                         150 x 150 um
core area                                   11,583 um2
standard cells                              415, of which 68 flip-flops
fill cells                                  582
cell area, utilisation                      6,991 um2, 60.4 %
router, antenna and KLayout DRC violations  0 (row flow_violations)
setup slack, slow and fast                  78.8 ns and 79.4 ns
hold slack, slow and fast                   0.226 ns and 0.0667 ns
==========================================  ==============================

The worst setup slack (78.8 ns, slow) and the worst hold slack (0.0667 ns,
fast) are the figures of rows flow_setup_slack and flow_hold_slack. The
kit's DRC runs without its density rules, which are judged on the whole
chip after fill.

.. image:: rotpix_seq_layout.png

Routed sequencer, drawn by flow/layout_png.py (``make flow-png``) from the
GDS that ``make flow`` builds.

13. Layout
==========

The tile is drawn by one Magic Tcl script (layout/rotpix_tile.tcl) from the
kit's device generators. The four C2 and the four CB are each split into
9 x 9 um units in a matched arrangement, with dummy capacitor columns. SN
is guarded from the row lines by VSS wiring, and the column line runs
between the VDD and VSS buses, away from VBN (design notes, section 16). The
photodiode remains a bench model at the PD pins.

Each pixel's row of devices also holds the amplifier, its load in a separate
n-well on VGTOP, the gate capacitor on G and the PD set switch. PD and
G leave the barrier downwards, away from SN, and run to the amplifier with
VDD between them, so the amplifier's input and output do not face each
other. PD's track lies on a VSS sheet of M2, and the reset and clamp lines
pass under PD and G on M1 below VSS strips, because each row edge would
otherwise leave PD a step above the level that its loop can restore. A VSS
fence between the barrier's gate line and PD's line cuts their coupling by
a quarter. The PDSET bus sits between VRST and VCLAMP, away from VBN, and
VBP faces neither COL nor PDSET. G carries a label in each pixel, so the
benches probe the barrier gate xtile.xp00.xfront.g on the extraction as
xtile.xp00_xfront_g.

The figures of the drawn tile are given below (tile configuration of
``make signoff`` at commit d19ea87).

============================  ==========================================================
figure                        value
============================  ==========================================================
size                          88.0 x 137.3 um (bounding box of the extracted GDS)
area                          12,079 um2 (rotpix_tile.area_um2)
DRC                           0 errors (KLayout deck of the kit)
LVS                           match, 80 devices and 27 ports
extracted wiring              670 fF, capacitance only
tile_function                 0 failures at tt, ss_3v0_0c and ff_3v6_70c
============================  ==========================================================

Density rules run only on cells marked for them, and antenna rules are not
run on the tile. Wire resistance is not extracted. The tile configuration
simulates no mismatch, which the dark bench of the models configuration
covers.

.. image:: rotpix_tile.png

The 2x2 tile, drawn by layout/rotpix_tile_png.py (``make layout-png``) from
the GDS that ``make layout`` builds.

14. Crossings
=============

``make crossings`` ran every block bench at ss_3v0_0c, at ff with 3.0 V and
70 C, at ss with best-case passives and at ff with worst-case passives, and
the drift and noise benches at ff, 3.0 V and 70 C. It ran first on the DC
barrier with the C1 capacitor at 0.6 um, and nothing broke; the figures
that moved most then are given below (design notes, section 22). It ran
again on the active barrier at commit d19ea87, and no bench stopped
working: the rail stood 0.098 to 0.128 V above G at 28 pA, the amplifier
gain was 36 to 46, the amplifier load carried 1.38 to 1.65 nA, and the
noise and drift benches gave 14.03 e- and 4.55 mV at ff, 3.0 V, 70 C
(design notes, section 42). The front bench's split of the SN current no
longer holds with PD tied to G at the operating point, and is not used.

=================================================  =========  =============  =======  =======
figure (make crossings, DC barrier)                ss_3v0_0c  ff, 3.0 V      ss, bcs  ff, wcs
=================================================  =========  =============  =======  =======
gross SN current, blk_front (fA)                   0.77       6.56           0.75     9.18
buffer time constant after release (us)            1.58       1.73           1.30     2.03
N3 step on select, bright (mV)                     2.98       3.70           3.62     2.95
S/H settling to 0.1 % (ns)                         176        145            147      165
=================================================  =========  =============  =======  =======

At ff, 3.0 V and 70 C the drift bench read 2.89 mV and the noise bench
12.7 e-, with 6.7 e- in the kT/C2 part from the off reset switch's channel.
Both cases are kept as rows dark_drift_3v0 and reset_noise_3v0, which
read 4.55 mV and 14.03 e- with the active barrier (section 4.2).

15. Planted faults
==================

Each planted fault is a patch in tests/faults/ that signoff applies to a
copy, and each must fail the row or check named for it. Every ``signoff
run`` applies them again and fails when one is not caught, and each fault's
run simulates only the row that must catch it. The six faults are given
below with the figure that each produced in ``make signoff`` at commit
d19ea87. mim_column_offset is caught in the tile configuration, the others
in the models configuration.

===================  =======  ==============================================  ===============  ==========================================
fault                kind     slip                                            caught by        figure with the fault
===================  =======  ==============================================  ===============  ==========================================
clamp_with_reset     phases   clamp line copied from the reset line in        function_10ms    2 failures at tt, 1 to 2 over the corners
                              benches/phases.sp, so the clamp releases as
                              the reset switch opens
sh_capacitor_side    circuit  both hold units of rotpix_sh drawn 2.55 um in   dynamic_range    67.33 dB at ss_3v0_0c, 67.33 to 67.72 dB
                              place of 25.5 um, about 20 fF of hold                            over the corners
                              capacitance
column_load_width    circuit  column load of rotpix_colbias drawn 0.4 um      settling         48.18 % at ss_3v0_0c, 45.10 to 48.18 %
                              wide in place of 4 um, so the column carries                     over the corners
                              about a tenth of its current
setting_at_settle    logic    integration count loaded from the live          sequencer_bench  18,641 failed checks
                              setting when a row leaves settle
amplifier_load_bias  circuit  the eight sinks of VBP in rotpix_colbias        step_damping     0.455 at ss_3v0_0c, 0.455 to 0.541 over
                              drawn 24 um long in place of 8 um, so the                        the corners
                              barrier amplifiers of the column run at
                              about a third of their 1.5 nA
mim_column_offset    layout   MIM columns at the fixed offset that suited     DRC              16 markers of rule TM1.b (TopMetal1
                              8 um plates                                                      space)
===================  =======  ==============================================  ===============  ==========================================

amplifier_load_bias fails step_damping at two of the three corners. The
other faults of the circuit and the phases fail their rows at all three.
