============================
rotpix design notes
============================

Each entry records a design failure met while building the pixel and its
column, with its cause and the fix. Figures name the run that made them.

1. Operating point of the whole rig
===================================

The DC operating point of the tile with both columns did not converge, and
ngspice fell back to its transient operating point. That point left VBN at
0.28 V and the photodiodes 80 mV below their equilibrium, so the gain bench
read 89 uV/e- while N1 recharged PD at several times the photocurrent.

Cause: the held sample-and-hold output has no DC path. A single pixel and
the tile with ideal column loads converged.

Fix: the sample line is held high from time 0 until the first reset ends
(``track=1`` on row 0 in ``benches/phases.sp``, and the same start in the
settle, drift and swing decks), so the S/H tracks the column at the
operating point. The posts ignore that first fall of the line.

2. C1 from device capacitance alone
===================================

With only the barrier drain, the reset drain, the buffer gate and 1 fF of
wire, C1 came out at 2.3 fF and the conversion gain at 48 uV/e- (gain bench,
tt). A MOS capacitor on SN now sets C1 at 7.6 fF (gain bench at tt:
14.7 uV/e-, chain gain 0.69).

3. Reset kick
=============

The first reset switch (W/L 0.3/1.5 um) left SN 88 to 108 mV above VRST
when RST_N rose, about 4,300 e- of channel charge (bench blk_front at tt,
ss_3v0_0c and ff_3v6_70c). With SN above VRST the off switch conducts with
only about 50 mV of gate margin: 63 fA at ff_3v6_70c. The column bench at tt
showed the dark pixel moving 2.7 mV in 10 ms.

Fix: the switch is now 0.15/0.6 um, which gives a kick of 18 to 22 mV
(blk_front, all three corners) and an off current of 0.01 fA at tt and
1.2 fA at ff_3v6_70c at VRST.

4. Junction leakage of the sense node
=====================================

The architecture held all leakage on C1 to 0.2 fA at ff_3v6_70c. The kit's
junction model does not allow it. The barrier's n+ drain alone leaks 1.6 fA
at tt and 6.9 fA at ff_3v6_70c into the substrate, almost independent of
its width and of VBAR (DC operating points of one sg13_hv_nmos, W 0.15 to
0.3 um, VBAR 1.4 to 2.2 V). The reset switch's p+ drain leaks the other way,
from the n-well.

The MOS capacitor that sets C1 is a PMOS with its source and drain on SN, so
its p+ junctions offset the barrier drain when hot. The net leakage on SN is
2.3 fA at tt, 1.0 fA at ss_3v0_0c and 1.9 fA at ff_3v6_70c (blk_front), and
the drift bench at tt reads 2.3 mV against 5 mV.

The offset does not help the noise, because both directions make shot
noise. The noise bench at tt puts 11.8 e- into the front-end part, the shot
noise of about 2.2 fA over 10 ms. At ff_3v6_70c the sum of both directions
is about 17 fA, 33 e- (``model/budget.py``). The noise bench as it now
stands (section 6) gives 9.8 e- at tt and 27.3 e- at ff_3v6_70c for this
part. The reset noise limit of 15 e-
is therefore not met with these devices; it stays on signoff/pending. Ways
forward are a smaller drain on SN (drawn, not the default junction
geometry) and a lower reverse bias on it.

5. Buffer current
=================

The pixel loads ran at 17 to 19 nA instead of 10 nA (bench blk_buffer at all
three corners), 56 to 62 nW per pixel against 40 nW. XMDIVIDE in the column
bias carries 132 nA instead of 100 nA and XMPOUT copies more than a tenth,
because neither ratio scales with W/L in weak inversion. XMPOUT is now 7 um
long, which gives 9.0 to 10.1 nA over the corners (blk_colbias) and 32.7 nW
per pixel (power bench at tt).

6. Floating nodes in the noise bench
=====================================

In the read state of the noise bench, N3 and SN float. The operating point
did not converge and the transient fallback left the column at 0 V, so the
.noise run printed millions of electrons. A bench current that balanced the
leakage at SN's level worked at tt and ff_3v6_70c, but its DC sweep did not
converge at ss_3v0_0c.

The bench now pins SN through 1 Ohm at the level that a transient finds
after the turn-off kick, reads the current noise into the pin in a run of
its own, and integrates it as charge on the floating SN over 10 ms. N3 is
held through 1 TOhm, and VBN and row 0's photodiodes start from, and the
photodiodes are pinned at, the levels of the operating point in reset.
This converges at tt and ff_3v6_70c. At ss_3v0_0c the read state still
falls back to ngspice's transient operating point, and signoff notes it.

A pinned SN passes noise at every frequency, and the first figures (51 e-
at tt) were dominated by the channel resistance of the MOS capacitor, whose
noise only moves charge within SN at gigahertz. The current noise is
therefore weighted by the SN-to-OUT transfer from an AC run of the same
deck, which brings the front-end part to 9.8 e- at tt.

7. Buffer thermal noise counted twice
=====================================

The architecture counted the buffer's white noise once, as kT/CB at the
read. The noise bench weights it by 2(1 - cos 2 pi f T), because N2 is
sampled onto C2 at release and again at the read, so its variance doubles.
``model/budget.py`` now counts it twice as well (8.0 e- at tt instead of
5.7 e-). The noise bench at tt gives 10.0 e-, since VBN's own noise reaches
every buffer of the column. VBN now carries 5.4 pF.

8. Gate margin of the off reset switch
======================================

With VRST 150 mV below VDD, the kick of about 25 mV leaves the off reset
switch 125 mV of gate margin. At ff_3v6_70c it then conducts about 40 fA,
so SN relaxes toward VRST during the integration: the drift bench read
8.9 mV against 5 mV and the column bench counted three failures there, the
dark pixel moving 6.7 mV (``signoff run``, all corners). A longer switch
(0.15/1.2 um) conducts less but kicks 54 mV, and two switches in series
gain little (DC operating points of the front at ff_3v6_70c).

Fix: VRST is now 300 mV below VDD. The drift bench reads 0.65 mV at
ff_3v6_70c and the column bench passes at every corner. The cost is 150 mV
of SN range, and the linear swing at ss_3v0_0c is still 1.05 V.

9. Dark pixel in the column bench
=================================

The column bench first failed its dark pixel when it moved more than 2 mV
beyond the photodiode's dark signal over the extra 9.7 ms of frame 2. At tt
it moved 2.7 mV, then 2.0 mV after the reset switch was resized, from the
junction leakage of SN (section 4) and not from a reset error.

The bench now runs twice, with and without the 75 aC put on SN01 before
clamp release, and a residual of more than 2 mV between the two runs is a
failure (6 to 7 mV if uncancelled). The dark pixel's own move beyond the
photodiode's dark signal is held to the specification's dark-drift limit of
5 mV. With VRST 300 mV below VDD the residual is 0.02 mV at tt and 0.25 mV
at ff_3v6_70c, and the move stays within 1.8 mV at every corner
(``signoff run``).

10. kT/C2 referred with the wrong gain
======================================

When the noise bench moved to a pinned SN, the release-state kT/C2 sample
was referred to OUT with the SN-to-OUT chain gain (0.69) instead of the
N3-to-OUT gain (about 0.82), which understated that part by about 16 %. The
AC run now also prints N3's response, and the post takes their ratio. At tt
the kT/C2 part went from 3.6 to 4.2 e- and the total from 17.2 to 17.4 e-
(noise bench at tt).

The column bench's comparison of its two runs also relied on the second
transient having run. The post now checks that SN01 took the injected
charge in the first run and not in the reference (9.8 mV at tt), and
fails otherwise.
