* rotpix settle bench: column steps between a dark and a bright row
* ---------------------------------------------------------------------------
* settle.sp  sample-and-hold settling 2 us after row select
* ---------------------------------------------------------------------------
* Both rows are reset and released together. A bench current on SN10 then
* takes pixel 10 down by about 1.25 V, so column 0 steps by more than 0.8 V
* between the rows. The rows are read in turn:
*   read 1  row 1, 2 us sample     (prepares the column)
*   read 2  row 0, 2 us sample     rising step
*   read 3  row 1, 2 us sample     falling step
*   read 4  row 0, 20 us sample    rising reference
*   read 5  row 1, 20 us sample    falling reference
* A second run with no charge on SN10 shows the pixels' own recovery with
* equal levels on both rows.

.include rig.sp

.param trow    = 4u
.param tedge   = 10n
.param qbright = 9.4f
.param tread   = 200u

* reads start at tread; reads 4 and 5 hold select for 22 us
.param t1 = {tread}
.param t2 = {t1 + trow}
.param t3 = {t2 + trow}
.param t4 = {t3 + trow}
.param t5 = {t4 + 22u}
.param t6 = {t5 + 22u}

VRSTL rst_src  0 PWL(0 0 {trow} 0 {trow+tedge} {vdd})
VCLMP clmp_src 0 PWL(0 0 {6*trow} 0 {6*trow+tedge} {vdd})
VSEL0 sel_src0 0 PWL(0 0 {t2} 0 {t2+tedge} {vdd} {t3} {vdd} {t3+tedge} 0
+                    {t4} 0 {t4+tedge} {vdd} {t5} {vdd} {t5+tedge} 0)
VSEL1 sel_src1 0 PWL(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+                    {t3} 0 {t3+tedge} {vdd} {t4} {vdd} {t4+tedge} 0
+                    {t5} 0 {t5+tedge} {vdd} {t6} {vdd} {t6+tedge} 0)
VSH   sh_src   0 PWL(0 {vdd} {trow} {vdd} {trow+tedge} 0 {t1} 0 {t1+tedge} {vdd} {t1+2u} {vdd} {t1+2u+tedge} 0
+                    {t2} 0 {t2+tedge} {vdd} {t2+2u} {vdd} {t2+2u+tedge} 0
+                    {t3} 0 {t3+tedge} {vdd} {t3+2u} {vdd} {t3+2u+tedge} 0
+                    {t4} 0 {t4+tedge} {vdd} {t4+20u} {vdd} {t4+20u+tedge} 0
+                    {t5} 0 {t5+tedge} {vdd} {t5+20u} {vdd} {t5+20u+tedge} 0)
RRST0  rst_src  rst_n0   1k
RRST1  rst_src  rst_n1   1k
RCLMP0 clmp_src clamp_n0 1k
RCLMP1 clmp_src clamp_n1 1k
RSEL0  sel_src0 sel0     1k
RSEL1  sel_src1 sel1     1k
RSH    sh_src   sh       1k

* bright row: charge on SN10 well before the reads
IBRIGHT sn10 0 PWL(0 0 {8*trow} 0 {8*trow+tedge} {qbright/100u} {8*trow+100u} {qbright/100u} {8*trow+100u+tedge} 0)

.csparam tstop = {t6 + 6u}

.control
save v(out0) v(sh) v(xtile.xp10.n3)
tran 20n $&tstop
set wr_singlescale
set wr_vecnames
wrdata settle_step.dat v(out0) v(sh) v(xtile.xp10.n3)
alterparam qbright = 0
reset
save v(out0) v(sh) v(xtile.xp10.n3)
tran 20n $&tstop
wrdata settle_equal.dat v(out0) v(sh) v(xtile.xp10.n3)
.endc
.end
