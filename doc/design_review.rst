=====================
rotpix design review
=====================

1. Findings on the architecture
===============================

The plan was reviewed by reading, before any design work, against the
specification. The table below keeps each finding with its fix and the run
that covers it. A run named here is one bench of
``signoff run signoff/rotpix.toml`` on the schematic, unless it says
otherwise.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - barrier gate in weak inversion holds back 2,000 to 3,000 e- per factor
       of e of light, so a gain bench run after a dark frame reads under
       3 uV/e-
     - serious
     - barrier at DC; lit benches start from an operating point with the
       light flowing; a signal is the difference of two integration lengths
     - run: gain bench, 14.47 to 14.79 uV/e- over the three corners. Not yet
       run: the light step from dark and the saturated-then-dark ghost
   * - DR2
     - the noise bench counts the cancelled kT/C1 and repeats kT/C2
     - serious
     - sources ahead of the clamp weighted by 2(1 - cos 2 pi f T); kT/C2
       counted once from the release state; dark current off
     - run: noise bench, total from 1 Hz and from 1 mHz agree at
       ff_3v6_70c (32.38 and 32.39 e-). Test: floating RC in
       tests/test_measure.py
   * - DR3
     - reset-switch leakage noise and drift with VRST at VDD
     - serious
     - VRST below VDD (now 300 mV, see section 2), small reset switch
     - run: drift bench at ff_3v6_70c, 0.65 mV, reset off current 2.2 fA;
       noise bench front-end part 27 e- at ff_3v6_70c (row not met)
   * - DR4
     - N7's gate charge pulls N3 on select and the buffer's tail is still
       moving at 2 us
     - serious
     - buffer at 10 nA, N7 at 1.5 um2
     - run: settle bench, 0.058 % at tt and 0.110 % at ff_3v6_70c (row not
       met), with the N3 step at 2 us and 20 us and the equal-level case
   * - DR5
     - short integrations lose light to settle; a bright pixel reads dark
     - serious
     - 10 nA buffer, settle of 5 row times, shortest integration raised to
       75 row times (section 2)
     - run: column bench at all corners, pixel 11 at full scale in 300 us
       and 33 times full scale in 10 ms reads at least full scale
   * - DR6
     - row and column lines at 3.3 V leave the PMOS switches conducting at
       3.6 V
     - serious
     - every line swings from VSS to the corner's VDD
     - run: column bench at ff_3v6_70c, no failure

2. Second review of the plan
============================

A second reading found four more cases. Each is entered below with what was
done.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - fix or reason
     - covered by
   * - the drawn tile would never see DRC or LVS, because the only
       configuration is of kind models
     - serious
     - not built yet: once the tile is drawn it gets a configuration of kind
       analog with DRC, LVS and the extracted netlist in the benches; the
       locked file stays unchanged
     - signoff/pending (tile_layout)
   * - the noise bench biased SN at VRST, while the turn-off kick lifts it
       and raises the leakage
     - serious
     - a transient finds SN after the kick (22 mV at tt, 29 mV at
       ff_3v6_70c) and the .noise runs pin SN there and weigh its current
       noise as charge on C1; the kick itself was cut
       from 90 to 20 mV and VRST moved to 300 mV below VDD
     - run: noise bench, ``sn_release_v``
   * - no bench showed that a reset error is actually cancelled
     - serious
     - the column bench puts 75 aC (6 to 7 mV at the output if uncancelled)
       on SN01 between reset opening and clamp release in frame 2, and
       compares with a second run without it; more than 2 mV left is a
       failure. The suggested 1 % of the uncancelled step (70 uV) was not
       used, because the leakage difference between the two SN levels moves
       the dark pixel by about 0.25 mV at ff_3v6_70c
     - run: column bench, residual 0.02 mV at tt and 0.25 mV at ff_3v6_70c
   * - at the shortest integration of 25 row times, light during settle
       uses up the headroom for the 0.8 V swing
     - serious
     - shortest integration raised to 75 row times (300 us), with the light
       steady from reset onward
     - run: column bench, pixel 11 reads 0.81 V in 300 us at every corner

3. Review of the first cut
==========================

The first cut was read as netlists and waveforms, its sign-off run repeated,
and held-out transistor runs made on a copy. Each finding below is entered
with its fix and the run or test that covers it. Figures are from
``make signoff`` (``signoff run signoff/rotpix.toml``) on the extracted tile with the column
blocks as schematics (tt, ss_3v0_0c, ff_3v6_70c), unless the row names
another run.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - with VCLAMP at VDD the off clamp carries 1 pA into N3 when hot, so
       small signals read 9 to 11 uV/e- over 10 ms
     - serious
     - VCLAMP is a pin 200 mV below VDD
     - run: column_long bench (row function_10ms), pixel 00 at 1/20 of
       full scale over 10 ms reads 14.7, 14.3 and 13.8 uV/e-; N3's time
       constant 16 s, over 1,000 s and 20 s
   * - R2
     - the reset-noise figure held the SN junctions' shot noise and filed
       the column reference as buffer noise
     - serious
     - five parts split by mechanism; junction shot noise on SN printed
       apart as dark_shot_e; column reference and load mirror in the
       follower part; bench resistors printed apart by name
     - run: noise bench, 10.6, 9.7 and 11.9 e-, dark_shot_e 8.2, 6.1 and
       24.1 e-. Test: tests/test_noisebench.py
   * - R3
     - the SN junctions take the dynamic range under 69 dB
     - serious
     - VRST fixed at 2.7 V, C1 an NMOS gate capacitor with its channel at
       VSS, barrier 0.15 um wide, reset switch n-well at VDD
     - run: blk_front, gross SN current 1.29, 0.77 and 9.18 fA. The aim of
       6 fA at ff_3v6_70c is not met (doc/design_notes.rst, section 11),
       and the dynamic range stays open with the model
   * - R4
     - five parts 17.5 e- at ff_3v6_70c
     - serious
     - C2 and CB of four 9 x 9 um units, column mirror at half its
       transconductance, output follower of 1.6 um2
     - run: noise bench, at most 11.9 e- (stretch 12) at the three
       corners; row reset_noise_3v0, 13.1 e- at ff, 3.0 V, 70 C
   * - R5
     - 0.110 % at ff_3v6_70c from the output follower's select kick
     - serious
     - output follower at the shortest length (3.5/0.45 um); in the
       layout COL runs away from VBN
     - run: settle bench, 0.049, 0.042 and 0.069 %, with the equal-level
       case
   * - R6
     - the noise bench's read state converged only through the transient
       fallback at ss_3v0_0c, and a hold named a net that does not exist
     - serious
     - the transient runs on into the read state and sets nodesets; N3 is
       held through a choke that is open in the noise runs; pixel 01 is
       pinned on sn01
     - run: noise bench at every corner, no fallback note
   * - R7
     - block benches stale and run by no row; crossings never run
     - moderate
     - block benches at the new levels; ``make crossings``
     - run once: every block bench at ss_3v0_0c, ff at 3.0 V and 70 C, ss
       with bcs passives and ff with wcs passives, no failure. The drift
       and noise benches at ff, 3.0 V, 70 C are kept as rows
       dark_drift_3v0 (2.69 mV) and reset_noise_3v0 (13.1 e-)
       (doc/design_notes.rst, section 22)
   * - R9
     - lag from long dark and ghost after a bright frame
     - serious
     - measured on transistors by ``make lag``; a fill-and-spill barrier
       tried as a bench option, not adopted
     - run: ``make lag`` at tt and ff_3v6_70c (doc/design_notes.rst,
       section 21)
   * - F1
     - reset switch n-well at VRST fails drift at ff, 3.0 V, 70 C
     - serious
     - n-well at VDD
     - run: row dark_drift_3v0, 2.69 mV; blk_front at ff, 3.0 V, 70 C,
       gross 6.56 fA
   * - F2
     - a sequencer that holds SH low in reset leaves the S/H output without
       a DC path; a 10 MHz clock over 10 ms slows the 10 ms benches
     - serious
     - the sequencer's reset state is both rows in reset, clamps closed
       and SH high; the column bench runs it through d_cosim over two
       short frames (75 and 150 row times), and the 10 ms cases stay in
       column_long on PWL phases
     - test: reset test in Icarus on the RTL and on the Yosys netlist
       (row sequencer_reset); run: column bench (rows function_typical
       and function) with its operating point converging directly
       (doc/design_notes.rst, section 26)
   * - F3
     - with the tile drawn, the model's block simulations and its fault
       lose the leaf cells
     - serious
     - the column blocks stay schematic, and SN, N2 and N3 of every pixel
       are labelled in the drawn tile; the model bench takes the pixel's
       parameters from runs of the extracted tile on those labels, and the
       planted circuit fault is in rotpix_sh
     - run: model bench (rows dynamic_range and model_agreement), 70.07 dB
       worst and 0.0042 % of swing; fault sh_capacitor_side, caught by
       dynamic_range at every corner (doc/design_notes.rst, section 29)
   * - F4
     - no bench sees a row line coupling onto SN between release and read
     - serious
     - both rows run the rolling sequence with each row reset after its
       read; an all-dark run prints the four absolute dark levels; SN is
       guarded by VSS from the row lines in the layout
     - run: column_long bench, four dark levels within 0.36, 0.28 and
       0.52 mV (at most 2 mV); the sequencer-driven column bench, pixels 01
       and 10 within 0.22, 0.15 and 0.33 mV; tile_function in
       ``signoff run signoff/rotpix_tile.toml``
   * - F5
     - channel noise of the off reset switch re-samples kT/C1 and would
       leave the reset-noise row if booked as dark current
     - serious
     - channel noise of the reset switch and clamp counts in the kT/C2
       part; SN's time constant printed
     - run: noise bench, SN time constant 2.2 s, 2.4 s and 0.71 s; row
       reset_noise_3v0, kT/C2 part 6.8 e- with a 0.36 s time constant

4. Findings while completing the design
=======================================

These were found while the sequencer, the model and their benches were
built. Each is entered with its fix and the run or test that covers it.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - the swing bench's ramp ended inside the linear range, so it printed
       1.05 V at every corner and bounded the dynamic range estimate at
       67.9 dB
     - serious
     - 12 pA takes SN to its floor within the ramp
     - run: swing bench, 1.420, 1.335 and 1.485 V (doc/design_notes.rst,
       section 25)
   * - C2
     - an integration setting lowered by one between the two rows' frame
       starts put both rows on the column for 40 clocks
     - serious
     - row 0 takes the setting and later rows copy its value
     - test: sequencer bench, directed case and a check that no two rows
       are selected together (doc/design_notes.rst, section 27)
   * - C3
     - inside ngspice the sequencer's outputs read 0 at the operating
       point, so SH was low, the operating point fell back to the
       transient method and the dark photodiodes started 1.3 V low
     - serious
     - the sample line leaves the co-simulation inverted and is inverted
       back in the deck
     - run: column bench, operating point with no fallback, dark pixels
       within 0.22 mV of each other at tt (doc/design_notes.rst,
       section 26)
   * - C4
     - a co-simulation cannot run twice in one ngspice session, so the
       second and third transients of the column bench had no sequencer
     - serious
     - the sequencer-driven bench is one transient; the three-run checks
       stay in column_long
     - run: column bench, read times within 6 ns of the phase table
   * - C5
     - the swing row's INL against SN hides the barrier knee, below which
       light also charges C_PD and the gain per electron drops to about
       43 %
     - moderate
     - none in the circuit; the model prints the knee and the dynamic
       range counted to it (69.0 dB worst), and the datasheet gives both
     - run: model bench, dr_knee_db (doc/design_notes.rst, section 28)
   * - C6
     - the plan added about 50 e- of photodiode noise to the photon shot
       noise in steady light
     - minor
     - withdrawn: the barrier passes arrivals on as a Poisson stream, so
       PD's fluctuation does not add; the model prints it as pd_noise_e
       and the photon transfer curve draws it as a reference only
     - run: model bench (doc/design_notes.rst, section 28)


5. Review of the built specification and of the active barrier's plan
=====================================================================

The built specification was run the way a machine-vision camera uses it,
with light that changes between frames, and the plan of the active barrier
was read before it was built. Each finding is entered with its fix and the
run that covers it. Runs are benches of ``make signoff`` at commit d19ea87
on the extracted tile, unless the row says otherwise;
B5 to B11 belong to the pixel's redrawing and to the array sequencer and
stay open here.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - with the DC barrier a dark frame after 1/4 of full scale read 27 %
       of that signal, the first lit frame after ten dark frames 42 to
       44 %, and a 100 us strobe after a long dark 0.7 % at tt
     - serious
     - active barrier: XMAMP on PD drives the barrier gate G from the
       column's rail VGTOP (design notes, sections 31 to 33)
     - run: light_frames, ghost 1.53 / 1.15 / 2.44 % and first frame
       97.2 / 97.5 / 97.4 % (tt / ss_3v0_0c / ff_3v6_70c); the strobe
       after 1 s of dark stays open (19 to 23 % at tt and ss_3v0_0c,
       98.5 % at ff_3v6_70c, section 38)
   * - B2
     - the gain at 1/50 of full scale read 4 to 5 % below the gain bench,
       lost in the row-select switch's drop near the dark level, which the
       notes had put down to SN leakage
     - moderate
     - row select 12 um wide in place of 4 um; the notes corrected
       (sections 12 and 40)
     - run: light_sweep, 0.84 % on the schematic at tt; on the extraction
       1.49 / 10.1 / 2.01 %, open with a cause not isolated (section 40)
   * - B3
     - a light ramp saturated at 80,000 e- at ff_3v6_70c against the
       model's knee of 86,600 e-, which the dynamic range did not show
     - moderate
     - the light sweep prints the saturation capacity (saturation_e) and
       the datasheet gives the dynamic range to it beside dr_db
     - run: light_sweep, saturation_e 103,851 / 98,995 / 112,022 e-
   * - B4
     - the model's transfer stages came from a ramp of the whole column,
       the same run it was compared with
     - serious
     - the model takes its stages, C1 and noise parameters from its own
       block decks of the front, buffer, cancellation node, output
       follower and column, and is compared with one whole-column read;
       its lag terms are the active barrier's
     - run: model bench, dr_db 69.64 / 69.10 / 69.79 dB and
       midscale_error_pct 0.221 / 0.230 / 0.203 %; model ghost 1.90 % at
       tt against 1.53 % from light_frames
   * - B12
     - the follower and sample parts are integrated from 1 Hz, a
       convention that decides the stretch
     - minor
     - the lower bound is printed (read_once_from_hz) and stated, and
       the total from 0.1 Hz is printed beside noise.total_e
     - run: noise bench, ff_3v6_70c 12.93 e- from 1 Hz and 13.0 e- from
       0.1 Hz
   * - S1
     - after saturation or at power-up the barrier refills PD far above
       its set point, which only light removes
     - serious
     - G's rail stands 0.11 to 0.14 V above G at 28 pA (twelve barrier
       copies in rotpix_colbias); PDSET ties PD to G at power-up, and the
       rows stay in reset for 1 ms after it falls
     - run: light_frames, power-up from either rail 100.7 to 100.9 %; a
       half-scale frame after saturation 91.3 / 85.8 / 98.8 %, open
       (section 37)
   * - S2
     - the capacitance between PD and G sets a ghost floor whatever the
       gain, and with 1 nA and 1 fF on G the loop rings above 2 pA
     - serious
     - gain near 45 with about 9 fF on G, damped past 10 pA; ghost aim
       3 %, strobes judged by delivered charge
     - run: light_step, damping 0.75 / 0.71 / 0.87 up to 2 pA and
       98.5 % of a 20 pA frame's charge delivered
   * - S3
     - G's noise reaches SN through the barrier's gate-drain overlap, 7 to
       9 e- by the plan's estimate
     - serious
     - a G part and a PD part of the amplifier's noise inside
       noise.total_e; load and amplifier widened and the column's load
       diode made of eight copies against 1/f noise (section 36)
     - run: noise bench, amplifier part 5.50 e-, reset_noise 12.93 e- and
       reset_noise_3v0 14.03 e- at ff_3v6_70c
   * - D1
     - documents let PDSET fall before the column biases, offered a long
       column, and gave settling and INL without their cases and range
     - moderate
     - datasheet and README corrected
     - read: datasheet and README; not run
   * - B5 to B8
     - pitch, light opening, abutment, COL beside VCLAMP, matching
     - serious
     - open: taken with the pixel's redrawing
     - none yet
   * - B9 to B11
     - array sequencing, hidden input hold, sample line outside reads
     - serious
     - open: taken with the array sequencer
     - none yet
