* rotpix dark bench: dark level of one pixel at its column output
* ---------------------------------------------------------------------------
* dark.sp  dark level after the shortest integration
* ---------------------------------------------------------------------------
* Pixel 00 is reset, released and read after 75 row times with no light.
* Row 1 stays in reset. With samples = N each run draws its own mismatch.

.include rig.sp
.include phases.sp

.param tint1 = 300u

XROW0 rst_n0 clamp_n0 sel0 sh_a 0 rotpix_row_phases start=0 tint1={tint1} tint2={tint1} track=1
RSH   sh_a sh 1k
VIDLE idle_src 0 0
RRST1  idle_src rst_n1   1k
RCLMP1 idle_src clamp_n1 1k
RSEL1  idle_src sel1     1k

* held value 1 us after the first sample falls
.csparam tat   = {trow + tsettle + tint1 + tsample + 1u}
.csparam tstop = {trow + tsettle + tint1 + trow}

.control
save v(out0)
tran 0.2u $&tstop
meas tran level_v find v(out0) at=$&tat
let level_mv = level_v * 1000
print level_mv
.endc
.end
