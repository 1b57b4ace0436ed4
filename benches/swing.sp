* rotpix swing bench: column output against the sense node
* ---------------------------------------------------------------------------
* swing.sp  linear swing and INL over one slow light ramp
* ---------------------------------------------------------------------------
* Pixel 00 is reset, settles and is released with its row selected and the
* sample switch closed, so OUT follows the column. A steady photocurrent
* then takes SN down to its floor within the 2 ms, well past the end of
* the linear range at every corner. Row 1 stays in reset.

.include rig.sp

.param trow  = 4u
.param tedge = 10n
.param iph00 = 12p
.param tramp = 2m

VRST0  rst_src0  0 PWL(0 0 {trow} 0 {trow+tedge} {vdd})
VCLMP0 clmp_src0 0 PWL(0 0 {6*trow} 0 {6*trow+tedge} {vdd})
VSEL0  sel_src0  0 PWL(0 0 {5*trow} 0 {5*trow+tedge} {vdd})
VSH    sh_src    0 {vdd}
VIDLE  idle_src  0 0
RRST0  rst_src0  rst_n0   1k
RCLMP0 clmp_src0 clamp_n0 1k
RSEL0  sel_src0  sel0     1k
RSH    sh_src    sh       1k
RRST1  idle_src  rst_n1   1k
RCLMP1 idle_src  clamp_n1 1k
RSEL1  idle_src  sel1     1k

.csparam tstart = {7 * trow}
.csparam tstop  = {6 * trow + tramp}

.control
save v(out0) v(sn00)
tran 0.5u $&tstop
set wr_singlescale
set wr_vecnames
wrdata swing.dat v(out0) v(sn00)
print tstart > swing.params
.endc
.end
