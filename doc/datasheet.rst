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
Light reaches the sense node SN from the photodiode through a barrier gate
held at VBAR, and a PMOS switch resets SN to VRST. C1 is set by an NMOS gate
capacitor whose channel is at VSS, so it adds no junction to SN. A nanoamp
NMOS source follower copies SN onto N2, which drives one plate of the storage
capacitor C2 (four 9 x 9 um cap_cmim units, about 0.5 pF). A PMOS clamp holds
the far plate N3 at VCLAMP during reset and for five row times after the
reset switch opens. When the clamp releases, N2 already carries the reset
sample of SN (its kT/C1 noise and the turn-off kick), and C2 stores it as
charge. N3 then follows N2, so the read at N3 holds the light signal and the
kT/C2 noise of the clamp release, while the conversion gain stays that of C1.

The output follower reads N3 onto the column line when its row is selected.
Each column has a 4 uA current-source load mirrored from a 2 uA reference
IREF, and the same mirror sets VBN, the 10 nA bias of the pixel buffers in
the column. A transmission gate samples the column onto a 2 pF cap_cmim hold
capacitor at OUT. CB on N2 (four 9 x 9 um units) limits the buffer's noise
bandwidth once N3 floats.

The block is made of the cells below, one SPICE file each in cells/.

==============  ======================================================================
cell            contents
==============  ======================================================================
rotpix_front    barrier XMBAR (NMOS, W/L 0.15/1 um), reset switch XMRST (PMOS,
                0.15/0.6 um, n-well at VDD), C1 gate capacitor XMCAP (NMOS, 1/0.65 um)
rotpix_buffer   source follower (1/2 um), load (1/8 um, 10 nA from VBN), CB
rotpix_cancel   C2, clamp XMCLAMP (PMOS, 0.3/0.8 um)
rotpix_out      output follower (3.5/0.45 um), row select (4/0.45 um)
rotpix_colbias  reference diode, 4 uA column load, VBN from a 10 nA copy, 5.4 pF on VBN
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

The levels applied at each corner are given below. VRST is fixed because
the barrier drain on SN leaks more with reverse bias. VCLAMP sits 0.2 V
below VDD so that the off clamp keeps a gate margin.

=====================  ==========  ==========  ==========  ========================================
level                  tt          ss_3v0_0c   ff_3v6_70c  note
=====================  ==========  ==========  ==========  ========================================
VDD                    3.3 V       3.0 V       3.6 V       tile and column supply
VRST                   2.7 V       2.7 V       2.7 V       fixed
VCLAMP                 3.1 V       2.8 V       3.4 V       VDD - 0.2 V
VBAR                   1.4 V       1.4 V       1.4 V       through 1 kOhm in the benches
IREF                   2 uA        2 uA        2 uA        into each column
row lines, SH          0 to 3.3 V  0 to 3.0 V  0 to 3.6 V  1 kOhm and 10 ns edges in the benches
vdig                   1.2 V       1.08 V      1.32 V      sequencer supply
sequencer clock        10 MHz      10 MHz      10 MHz
=====================  ==========  ==========  ==========  ========================================

2.2 Tile pins
-------------

The tile (rotpix_tile) has the 23 pins below. Pixel XPrc sits in row r and
column c.

==================  ===========  ==========================================================
pin                 direction    function
==================  ===========  ==========================================================
VDD, VSS            supply       pixel supply and ground
VRST                input        reset level of SN
VCLAMP              input        clamp level of N3
VBAR                input        barrier gate level
RST_N0, RST_N1      input        reset switch of each row, active low
CLAMP_N0, CLAMP_N1  input        clamp of each row, active low
SEL0, SEL1          input        row select of each row, active high (NMOS switch)
VBN0, VBN1          input        buffer bias of each column, from rotpix_colbias
COL0, COL1          output       column line of each column
PD00 to PD11        analog       photodiode node of each pixel
SN00 to SN11        probe        sense node of each pixel, for probing only (a load adds to C1)
==================  ===========  ==========================================================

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
SH        input        sample line, high to track, 0 to VDD
OUT       output       held column output on 2 pF (10 fF probe load in the benches)
========  ===========  ==================================================================

2.4 Sequencer ports
-------------------

The sequencer (rtl/rotpix_seq.sv) has the ports below. All ports are at
vdig, and level shifters outside the IP take the outputs to 0 to VDD.

=================  =========  =============================================================
port               direction  function
=================  =========  =============================================================
clk                input      10 MHz clock
rst_n              input      reset, asserted asynchronously, released through two flip-flops
integration[11:0]  input      integration time in row times, values under 75 read as 75
row_reset_n[1:0]   output     to RST_N0 and RST_N1
row_clamp_n[1:0]   output     to CLAMP_N0 and CLAMP_N1
row_select[1:0]    output     to SEL0 and SEL1
sample             output     to SH of both columns
=================  =========  =============================================================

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

4. Electrical characteristics
=============================

Every figure in this section comes from one sign-off run, ``make signoff``
on 2026-12-23 at commit 8cb7c40, whose circuit and benches are unchanged
since commit d965cbf. Both configurations ended with SIGNOFF PASS. The models
configuration (signoff/rotpix.toml) simulates the extracted tile with the
column blocks rotpix_colbias and rotpix_sh as schematics. Its transistor
rows are marked "extracted tile, schematic column" here, although signoff
prints them "on the schematic" because of the column blocks. The tile
configuration (signoff/rotpix_tile.toml) holds the extracted tile alone.
Rows marked "model" come from the model, whose parameters come from runs of
the extracted tile and the schematic column blocks at the same corner. Noise
is a .noise estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. Margin is the distance from the worst
corner to the limit, as a share of the limit.

4.1 Specification
-----------------

The rows of the specification are given below with their limits.

======================================  ===================  =======  =========  ==========  =========  ================================  =====
figure                                  limit                tt       ss_3v0_0c  ff_3v6_70c  margin     netlist                           bench
======================================  ===================  =======  =========  ==========  =========  ================================  =====
reset noise, .noise estimate (e- rms)   at most 15           10.6     9.72       11.9        20.7 %     extracted tile, schematic column  noise
reset noise, stretch (e- rms)           at most 12           10.6     9.72       11.9        0.9 %      extracted tile, schematic column  noise
conversion gain (uV/e-)                 12 to 18             14.45    14.47      14.31       19.3 %     extracted tile, schematic column  gain
linear swing (V)                        at least 0.8         1.420    1.335      1.485       66.9 %     extracted tile, schematic column  swing
INL (% of swing)                        at most 1            0.229    0.293      0.204       70.7 %     extracted tile, schematic column  swing
settling at 2 us (% of step)            at most 0.1          0.0488   0.0417     0.0693      30.7 %     extracted tile, schematic column  settle
dark offset sigma, 30 samples (mV)      at most 10           6.15     5.61       6.64        33.6 %     extracted tile, schematic column  dark
dark drift over 10 ms (mV)              at most 5 at ff                          0.028       99 %       extracted tile, schematic column  drift
pixel static power (nW)                 at most 40 at tt     30.7                            23.3 %     extracted tile, schematic column  power
dynamic range (dB)                      at least 69          70.68    70.07      70.96       1.07 dB    model                             model
dynamic range, stretch (dB)             at least 72          70.68    70.07      70.96       not met    model                             model
model agreement (% of linear swing)     at most 0.5          0.00357  0.00419    0.00419     99.2 %     model                             model
======================================  ===================  =======  =========  ==========  =========  ================================  =====

The conversion gain has 19.3 % of margin to 12 uV/e- (ff_3v6_70c) and
19.6 % to 18 uV/e- (ss_3v0_0c). The drift of 0.028 mV is below the
resolution of the 10 ms benches and stands for under 1 mV (section 10).

4.2 Function and project rows
-----------------------------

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
dark_drift_3v0, ff at 3.0 V, 70 C (mV)   at most 5                          2.69        extracted tile, schematic column   drift
reset_noise_3v0, ff at 3.0 V, 70 C (e-)  at most 15                         13.1        extracted tile, schematic column   noise
=======================================  ==========  ==========  =========  ==========  =================================  ===========

The two crossing rows have 46.2 % and 12.9 % of margin. The column bench
runs the SystemVerilog sequencer inside ngspice through d_cosim (Icarus)
over frames of 75 and 150 row times. The column_long bench runs two 10 ms
frames on PWL phases. Both print the figures below beside their failure
counts (make signoff, extracted tile, schematic column).

======================================================  =======  =========  ==========  ===========
figure                                                  tt       ss_3v0_0c  ff_3v6_70c  bench
======================================================  =======  =========  ==========  ===========
75 aC put on SN01 before release, uncancelled (mV)      6.76     6.75       6.73        column
the same charge left after cancellation (mV)            0.072    -0.097     0.171       column
conversion gain, pixel 00 at 3/4 full scale (uV/e-)     14.45    14.42      14.38       column
conversion gain, pixel 11 at full scale in 300 us       14.54    14.54      14.46       column
dark levels of pixels 01 and 10, spread (mV)            0.219    0.145      0.327       column
read time against the phase table (ns)                  6.0      6.0        6.0         column
conversion gain, pixel 00 at 1/20 full scale, 10 ms     14.67    14.32      13.78       column_long
charge left after cancellation (mV)                     0.057    0.059      0.019       column_long
dark levels of the four pixels, spread (mV)             0.364    0.277      0.523       column_long
N3 time constant, lower bound (s)                       15.8     2.2e6      20.5        column_long
======================================================  =======  =========  ==========  ===========

Both benches count a failure where a gain leaves 12 to 18 uV/e-, where more
than 2 mV of the injected charge is left, where a dark pixel moves more than
5 mV or where the dark levels lie more than 2 mV apart. The column bench also
fails a read more than 0.2 us off the phase table. Pixel 00 reads 3 % low at
ff_3v6_70c over 10 ms, because the net junction current on SN flows against
its small photocurrent (design notes, section 12).

4.3 Figures not met
-------------------

The stretch rows are printed and gate nothing. The reset-noise stretch of
12 e- is met at the three corners, with 11.9 e- at ff_3v6_70c. At the crossing
of ff, 3.0 V and 70 C the reset noise is 13.1 e-, above the stretch figure,
because the off reset switch has less gate margin there. The
dynamic-range stretch of 72 dB is not met. Its best figure is 70.96 dB at
ff_3v6_70c and its worst 70.07 dB at ss_3v0_0c. The noise floor of the
dynamic range is led by the shot noise of the junction currents on SN, and
both junctions that carry them are at their minimum width already (design
notes, section 11).

The design aimed at a gross junction current on SN of at most 6 fA at
ff_3v6_70c, which is not a row of the specification. It is not met. The
model bench gives 10.7 fA at 70 C (section 10), and the noise bench gives
24.1 e- of junction shot noise over 10 ms against the aim's 19 e-. The
drawn drains on SN are larger than the schematic's default geometry, because
the contact needs a wider diffusion than a 0.15 um channel.

5. Noise
========

The noise bench runs .noise at the release state and at the read state. The
clamp switch at N3 in the release state gives the kT/C2 sample. Every source
ahead of the clamp is weighted by 2(1 - cos 2 pi f 10 ms) in the read state,
so the cancelled kT/C1 is not counted. The follower, the column load and the
sample switch are integrated from 1 Hz. The parts are sorted by mechanism, so
the channel noise of the off reset switch and the off clamp counts as reset
noise in the kT/C2 part. The bench refers its figures to C1 by the
conversion gain that it measures in the same deck (13.6 to 14.0 uV/e-).

The reset-noise parts are given below in e- rms referred to C1, each a
.noise estimate of the noise bench beside the figure of the model (make
signoff, benches noise and model).

=========================================  ========  ========  ========  ========  ========  ========  ===============
part                                       tt bench  tt model  ss bench  ss model  ff bench  ff model  ff, 3.0 V bench
=========================================  ========  ========  ========  ========  ========  ========  ===============
kT/C2 sample, off clamp and reset switch   3.71      3.77      3.35      3.41      4.22      4.31      6.76
buffer thermal                             7.13      6.27      6.41      5.64      8.15      7.16      8.21
buffer 1/f over a 10 ms integration        3.72      3.77      3.59      3.63      3.95      4.00      3.99
output follower, column load and mirror    5.53      5.48      5.15      5.08      6.13      6.09      6.13
column sample                              1.78      1.72      1.64      1.58      2.03      1.96      2.09
total                                      10.6      10.0      9.72      9.22      11.9      11.3      13.1
=========================================  ========  ========  ========  ========  ========  ========  ===============

The model counts the buffer's release and read samples apart. At clamp
release N2 also carries C2, so the release sample is smaller, and the model
gives about 14 % less buffer thermal noise than the bench, whose figure is on
the safe side (design notes, section 28). At ff_3v6_70c the largest single
sources are the buffer follower and load channels (4.85 and 4.61 e-), the
clamp at release (4.21 e-) and the 1/f noise of the output follower
(3.69 e-). Starting all integrals at 1 Hz in place of 1 mHz changes the
total by under 0.1 %.

Dark current is not reset noise. Its shot noise grows with integration time
and temperature and is printed apart, as given below for 10 ms. The noise
bench takes it at the temperature of the corner, and the model at 70 C.

===================================================  =====  =========  ==========  =========  =====
figure                                               tt     ss_3v0_0c  ff_3v6_70c  ff, 3.0 V  bench
===================================================  =====  =========  ==========  =========  =====
SN junction shot noise, dark_shot_e (e-)             8.22   6.07       24.1        19.7       noise
barrier channel noise, printed apart (e-)            1.69   0.112      10.5        10.4       noise
SN time constant with the reset switch off (s)       2.15   2.43       0.712       0.358      noise
SN junction shot noise at 70 C (e-)                  25.4   25.8       25.8                   model
photodiode dark shot noise, 2.34 fA at 70 C (e-)     12.1   12.1       12.1                   model
===================================================  =====  =========  ==========  =========  =====

The photodiode's dark current is off in the noise bench, and the model adds
its shot noise. The model counts the barrier's current in its gross SN
current, which the noise bench prints apart as barrier channel noise. At
ff_3v6_70c the reset switch drain (18.0 e-) and the barrier drain (16.0 e-)
lead the junction shot noise.

6. Conversion gain and transfer
===============================

The gain bench takes the column change between two integration lengths under
a steady photocurrent, about 10,000 e- apart. The swing bench ramps the
photocurrent past the end of the linear range and fits a line of column
output against SN. Their figures and the model's are given below (make
signoff, extracted tile, schematic column for the benches).

==================================================  ======  =========  ==========  =====
figure                                              tt      ss_3v0_0c  ff_3v6_70c  bench
==================================================  ======  =========  ==========  =====
conversion gain (uV/e-)                             14.45   14.47      14.31       gain
C1 (fF)                                             7.60    7.53       7.71        gain
chain gain, SN to OUT                               0.685   0.680      0.689       gain
linear swing (V)                                    1.420   1.335      1.485       swing
INL over 0.8 V (% of swing)                         0.229   0.293      0.204       swing
dark level at OUT (V)                               2.090   1.752      2.435       swing
conversion gain at the dark level (uV/e-)           14.04   14.13      13.85       model
C1 without the barrier's share (fF)                 7.58    7.49       7.68        model
buffer gain, SN to N2                               0.836   0.832      0.840       model
coupling gain, N2 to N3                             0.983   0.984      0.981       model
output follower gain, N3 to COL                     0.816   0.815      0.814       model
linear swing on the model's ramp (V)                1.435   1.350      1.500       model
==================================================  ======  =========  ==========  =====

.. image:: transfer.png

Column transfer and ramp INL of the model at tt and ff_3v6_70c, for an
integration of 602 us. Drawn by model/plots.py from the model bench records
of ``make model-plots``.

7. Photon transfer and dynamic range
====================================

The dynamic range (dr_db) is the linear swing in electrons over the read
noise, the shot noise of the SN junction currents and the photodiode's dark
shot noise, added in quadrature, at 70 C and a 10 ms integration. That is the
specification's definition. The linear swing is measured against SN, so it
cannot see the barrier knee. Below the knee, light also charges the
photodiode capacitance, and the gain per electron drops to about 43 %.
dr_knee_db counts the swing only to the knee. The knee comes from a
shifted-knee estimate, not from a 10 ms transistor ramp. The figures are
given below (make signoff, bench model).

==============================================  =======  =========  ==========
figure (model)                                  tt       ss_3v0_0c  ff_3v6_70c
==============================================  =======  =========  ==========
linear swing (e-)                               102,000  95,500     108,000
read noise (e- rms)                             10.0     9.22       11.3
gross SN junction current at 70 C (fA)          10.35    10.68      10.68
SN junction shot noise at 70 C (e-)             25.4     25.8       25.8
photodiode dark shot noise at 70 C (e-)         12.1     12.1       12.1
dynamic range, dr_db (dB)                       70.68    70.07      70.96
knee below the dark level (V)                   1.27     1.31       1.20
swing to the knee (e-)                          90,100   92,600     86,600
dynamic range to the knee, dr_knee_db (dB)      69.59    69.80      69.01
photodiode fluctuation, pd_noise_e (e- rms)     56.7     54.1       60.6
==============================================  =======  =========  ==========

Counted to the knee, the dynamic range stays above 69 dB with 0.01 dB to
spare at ff_3v6_70c. The fluctuation of the photodiode does not add to the
photon shot noise in steady light. The barrier emits each electron at a rate
set by the photodiode's charge alone, so it passes the arrivals on as a
Poisson stream, and the charge delivered in an integration has a variance of
qIT (design notes, section 28). The photon transfer curve draws it as a
reference line only.

.. image:: ptc.png

Photon transfer of the model at tt and ff_3v6_70c with dark shot noise at
70 C and 10 ms. Drawn by model/plots.py from the model bench records of
``make model-plots``.

8. Lag and ghost
================

The barrier runs in weak inversion at DC, so the photodiode must move by
n UT ln(I2/I1) before a new light level reaches SN. ``make lag`` runs three
10 ms frames on the extracted tile for each case at tt and ff_3v6_70c, with
full scale set at 0.8 V and 15 uV/e- (53,300 e- in 10 ms). The transistor
records are given below as the stepped pixel's signal against a steady one
(design notes, section 21). They were made with the C1 capacitor at 0.6 um.
The last column repeats ff_3v6_70c with C1 at 0.65 um as built, from one
``signoff sim`` run of the lag bench recorded in the same section.

=============================================  ================  ================  ===========================
case (make lag)                                tt                ff_3v6_70c        ff_3v6_70c, C1 as built
=============================================  ================  ================  ===========================
dark to 1/4 of full scale, first frame         0.71 %            34.6 %            34.6 %
dark to 1/4 of full scale, second frame        0.80 %            98.7 %            98.6 %
1/4 to 3/4 of full scale, first frame          95.5 %            94.9 %            94.9 %
1/4 to 3/4 of full scale, second frame         99.99 %           99.99 %
ghost after full scale, first dark frame       84.9 mV (5,720)   91.0 mV (6,210)   87.8 mV (6,190)
ghost after full scale, second dark frame      16.5 mV (1,110)   17.3 mV (1,180)
ghost after 4 times full scale, first frame    10,100 e-         11,400 e-
=============================================  ================  ================  ===========================

Ghost charges in parentheses are in electrons. The model's figures are given
below. At the lag bench's light its equations give the figures of section 28
of the design notes. The model bench itself prints lag_first_pct and ghost_e
for a full scale equal to the linear swing of the corner (make signoff,
bench model).

===================================================  =======  =========  ==========
figure (model)                                       tt       ss_3v0_0c  ff_3v6_70c
===================================================  =======  =========  ==========
first frame after dark, lag bench's light            8.8 %               38.9 %
ghost, first dark frame, lag bench's light (e-)      5,563               6,129
first frame after dark, 1/4 of the linear swing      44.3 %   31.8 %     64.8 %
ghost after a frame filling the linear swing (e-)    6,480    5,940      7,280
===================================================  =======  =========  ==========

At the lag bench's light the ghost agrees with the transistors within 3 %.
The first frame after a long dark does not agree at tt, where the model
gives 8.8 % and the transistors 0.71 %. After a long dark at tt the photodiode's level (2.15 V)
is set by the fixed 1e-15 S drain-source conductance of the PSP model, not
by the exponential barrier current that the model uses with the bench dark
current, so on transistors the signal appears only after about six frames.
At ff_3v6_70c the dark current holds the photodiode near its lit level, and
the two agree better (38.9 % against 34.6 %).

A barrier reset by fill and spill was tried as a bench option of the lag
deck and is not adopted. It cut the first ghost to 1.4 mV (tt) and 1.8 mV
(ff_3v6_70c), but it took 73 % and 59 % of a quarter-scale signal in every
frame and adds the photodiode's soft-reset noise (design notes, section 21).

9. Settling
===========

The settle bench alternates dark and bright rows for a column step of at
least 0.8 V into the 2 pF hold capacitor, and compares the value held 2 us
after select with the value after 20 us. Its figures are given below (make
signoff, extracted tile, schematic column).

==================================  ======  =========  ==========
figure                              tt      ss_3v0_0c  ff_3v6_70c
==================================  ======  =========  ==========
column step (V)                     0.844   0.843      0.839
falling step error at 2 us (%)      0.0488  0.0417     0.0693
rising step error at 2 us (%)       0.0282  0.0252     0.0312
equal levels on both rows (%)       0.0449  0.0397     0.0508
N3 step on select at 2 us (mV)      1.88    1.62       2.26
N3 step on select at 20 us (mV)     1.41    1.21       1.59
==================================  ======  =========  ==========

The falling step is the worse direction at all three corners. Inside the pixel,
the output follower takes charge from N3 on select, and the buffer restores
N2 through CB. The follower is drawn at the shortest length for its area, so
that it takes little charge (design notes, section 17).

10. Dark offset and drift
=========================

The dark bench reads the dark level of one pixel at its column output after
an integration of 75 row times, over 30 fixed-seed mismatch samples. The drift bench reads the column dark level
10 us and 10 ms after release with the photodiode's dark current off. Their
figures are given below (make signoff, extracted tile, schematic column,
unless the model is named).

==================================================  ======  =========  ==========  =========  =====
figure                                              tt      ss_3v0_0c  ff_3v6_70c  ff, 3.0 V  bench
==================================================  ======  =========  ==========  =========  =====
dark offset sigma, 30 samples (mV)                  6.15    5.61       6.64                   dark
output follower mismatch alone (mV)                 4.83    4.80       4.86                   model
dark level 10 us after release (V)                                     2.4432      1.9050     drift
dark level change over 10 ms (mV)                                      0.028       2.69       drift
==================================================  ======  =========  ==========  =========  =====

A 30-sample sigma is known to about 15 % at best. The sigma of 30 fixed
seeds at one position in the netlist ranged from 5.4 to 10.3 mV over 120
positions (design notes, section 17). Differences under about 1 mV over a
10 ms integration are numerical with the project's simulator options, so
the drift of 0.028 mV at ff_3v6_70c stands for under 1 mV (design notes,
section 23).

The drift follows the net junction current on SN and the dark shot noise
follows the gross current. The currents below are taken at 70 C on copies
of every device touching SN, with their extracted geometry (make signoff,
bench model).

=====================================  =====  =========  ==========
SN current at 70 C (fA)                tt     ss_3v0_0c  ff_3v6_70c
=====================================  =====  =========  ==========
reset switch junction, into SN         3.55   1.92       5.22
barrier junction, out of SN            1.37   1.45       1.31
barrier channel, out of SN             5.41   7.29       4.14
gross, both directions added           10.35  10.68      10.68
=====================================  =====  =========  ==========

11. Power
=========

The power bench averages the tile supply, reset-level and clamp-level
currents over 250 us of integration while both rows run the normal sequence,
and shares the power among the four pixels. Its figure and the bias currents
that the model bench reads are given below (make signoff).

==========================================  ======  =========  ==========  =====
figure                                      tt      ss_3v0_0c  ff_3v6_70c  bench
==========================================  ======  =========  ==========  =====
pixel static power during integration (nW)  30.7                           power
tile supply current, four pixels (nA)       37.2                           power
pixel buffer current (nA)                   9.31    9.58       9.08        model
column current (uA)                         4.15    4.07       4.23        model
==========================================  ======  =========  ==========  =====

The specification sets the power row at tt only. The power of the column
(IREF and the column load) is not measured by any bench.

12. Sequencer
=============

The sequencer is checked in Icarus by a self-checking bench against a
reference model of the phase table. A reset test, which fails on any unknown
output, runs on the RTL and on the Yosys netlist (3,486 checks each). Their
figures are given below (make signoff, bench seq).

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
figures of the routed block are given below (make signoff, bench flow).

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
photodiode remains a bench model at the PD pins. The figures of the drawn
tile are given below (make signoff, signoff/rotpix_tile.toml, unless
another run is named).

============================  ==========================================================
figure                        value
============================  ==========================================================
size                          67.0 x 133.3 um (bounding box of the GDS of ``make layout``)
area                          8,932 um2
DRC                           0 errors (KLayout deck of the kit)
LVS                           match, 64 devices and 23 ports
extracted wiring              540 fF, capacitance only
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
the drift and noise benches at ff, 3.0 V and 70 C. It ran with the C1
capacitor at 0.6 um, before its last change. Nothing broke. The figures
that move most are given below (design notes, section 22).

=================================================  =========  =============  =======  =======
figure (make crossings)                            ss_3v0_0c  ff, 3.0 V      ss, bcs  ff, wcs
=================================================  =========  =============  =======  =======
gross SN current, blk_front (fA)                   0.77       6.56           0.75     9.18
buffer time constant after release (us)            1.58       1.73           1.30     2.03
N3 step on select, bright (mV)                     2.98       3.70           3.62     2.95
S/H settling to 0.1 % (ns)                         176        145            147      165
=================================================  =========  =============  =======  =======

At ff, 3.0 V and 70 C the drift bench read 2.89 mV and the noise bench
12.7 e-, with 6.7 e- in the kT/C2 part from the off reset switch's channel.
Both cases are kept as rows dark_drift_3v0 and reset_noise_3v0, which read
2.69 mV and 13.1 e- with C1 as built (section 4.2).

15. Planted faults
==================

Each planted fault is a patch in tests/faults/ that signoff applies to a
copy, and each must fail the row or check named for it. All five were
caught, as given below (make signoff, both configurations; the figures of
column_load_width come from ``signoff sim`` of the settle bench on a
patched copy at each corner).

=================  =======  ==============================================  ===============  ========================================
fault              kind     slip                                            caught by        figure with the fault
=================  =======  ==============================================  ===============  ========================================
clamp_with_reset   phases   clamp line copied from the reset line in        function_10ms    2 failures at ss_3v0_0c, 1 to 2 over
                            benches/phases.sp, so the clamp releases as                      the corners
                            the reset switch opens
sh_capacitor_side  circuit  both hold units of rotpix_sh drawn 2.55 um in   dynamic_range    68.10 dB at ss_3v0_0c, 68.10 to
                            place of 25.5 um, about 20 fF of hold                            68.61 dB over the corners
                            capacitance
column_load_width  circuit  column load of rotpix_colbias drawn 0.4 um      settling         47.7 % at ss_3v0_0c, 43.7 to 47.7 %
                            wide in place of 4 um, so the column carries                     over the corners
                            about a tenth of its current
setting_at_settle  logic    integration count loaded from the live          sequencer_bench  18,641 failed checks
                            setting when a row leaves settle
mim_column_offset  layout   MIM columns at the fixed offset that suited     DRC              16 markers of rule TM1.b (TopMetal1
                            8 um plates                                                      space)
=================  =======  ==============================================  ===============  ========================================
