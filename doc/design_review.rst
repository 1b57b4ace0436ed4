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
