* rotpix column bench: the 2x2 tile read through both columns by the sequencer
* ---------------------------------------------------------------------------
* column.sp  whole tile, both columns and the sequencer, two frames
* ---------------------------------------------------------------------------
* The SystemVerilog sequencer runs inside ngspice (d_cosim, Icarus) from its
* 10 MHz bench clock. Its outputs reach the row lines and the sample line
* through bench level shifters, 0 to vdd with 10 ns edges, and 1 kOhm.
* Frame 1 integrates 75 row times, frame 2 150, both rows rolling one row
* time apart. Each pixel sits at its own steady light from the operating
* point.
*   00  3/4 of full scale in frame 2
*   01  dark, with charge put on SN between reset opening and clamp release
*       in frame 2, which the clamp must cancel
*   10  dark, and its absolute level must agree with that of 01 in frame 1
*   11  full scale in frame 1, so twice full scale in frame 2, where it
*       must still read at least full scale
* A co-simulation cannot be run twice in one ngspice session, so the bench
* is one transient. Full scale is 0.8 V at 15 uV/e-. measure/sequenced.py
* judges the pixels and the read times. The 10 ms cases are in
* column_long.sp, on PWL phases.

.include rig.sp

.param trow  = 4u
.param tedge = 10n
.param fullscale = {0.8 / 15e-6 * 1.602176634e-19}
.param tint1 = {75 * trow}
.param tint2 = {150 * trow}
.param iph00 = {0.75 * fullscale / tint2}
.param iph11 = {fullscale / tint1}
.param qinj  = 75e-18

* Release of the sequencer's reset is taken on the clock edge at 250 ns, so
* row 0 leaves its first reset at 4.35 us and frame 2 of row 0 starts its
* settle at 332.35 us. The setting changes from 75 to 150 at 100 us, while
* both rows integrate frame 1.
.param tstart = 4.35u
.param tinj   = {tstart + 2 * trow + 5 * trow + tint1 + 5u}
.param tset   = 100u

* The sequencer moves its outputs only on clock edges 0.35 us plus a whole
* number of 2 us after time 0 (row boundaries and sample ends). This source
* puts an analog breakpoint on each of those edges, so that no timestep is
* rejected back across an edge that the co-simulation has already passed,
* which it cannot undo.
VEDGE edge_mark 0 PULSE(0 1 {0.35u - 1n} 1n 1n 0.998u 2u)
REDGE edge_mark 0 1meg

* reset and integration setting at the logic level
VARST arst_a 0 PWL(0 0 230n 0 231n {vdig})
VHI   hi_a   0 {vdig}
VLO   lo_a   0 0
VF1   f1_a   0 PWL(0 {vdig} {tset} {vdig} {tset+1n} 0)
VF2   f2_a   0 PWL(0 0 {tset} 0 {tset+1n} {vdig})

* 75 is 0000 0100 1011 and 150 is 0000 1001 0110
.model logic_in adc_bridge(in_low={vdig/2} in_high={vdig/2})
AIN [arst_a lo_a lo_a lo_a lo_a f2_a f1_a lo_a f2_a f1_a f2_a hi_a f1_a]
+   [arst_n i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0] logic_in

* sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rotpix_seq_cosim.vvp"]
ASEQ [arst_n i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0]
+    [rst1_d rst0_d clmp1_d clmp0_d sel1_d sel0_d ~sh_d] sequencer

* level shifters
.model shifter dac_bridge(out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge})
AOUT [rst1_d rst0_d clmp1_d clmp0_d sel1_d sel0_d sh_d]
+    [rst1_s rst0_s clmp1_s clmp0_s sel1_s sel0_s sh_s] shifter
RRST0  rst0_s  rst_n0   1k
RRST1  rst1_s  rst_n1   1k
RCLMP0 clmp0_s clamp_n0 1k
RCLMP1 clmp1_s clamp_n1 1k
RSEL0  sel0_s  sel0     1k
RSEL1  sel1_s  sel1     1k
RSH    sh_s    sh       1k

IINJ  sn01 0 PWL(0 0 {tinj} 0 {tinj+tedge} {qinj/1.5u} {tinj+1.5u} {qinj/1.5u} {tinj+1.5u+tedge} 0)

.csparam iph00  = {iph00}
.csparam iph11  = {iph11}
.csparam tint1  = {tint1}
.csparam tint2  = {tint2}
.csparam qinj   = {qinj}
.csparam tinj   = {tinj}
.csparam row    = {trow}
.csparam tstart = {tstart}
.csparam tstop  = {tstart + 2 * trow + 2 * (6 * trow) + tint1 + tint2 + 3.5u}

.control
set num_threads=1
save v(out0) v(out1) v(sh) v(sn01) v(sel0) v(sel1)
tran 0.5u $&tstop
set wr_singlescale
set wr_vecnames
wrdata column.dat v(out0) v(out1) v(sh) v(sn01) v(sel0) v(sel1)
print iph00 iph11 tint1 tint2 qinj tinj row tstart > column.params
.endc
.end
