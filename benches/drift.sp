* rotpix drift bench: dark level over 10 ms with no dark current
* ---------------------------------------------------------------------------
* drift.sp  column dark level 10 us and 10 ms after release
* ---------------------------------------------------------------------------
* Pixel 00 is reset, released and read twice, 10 us and 10 ms after release,
* with the photodiode's dark current off. A second front, with its SN held
* at the level that pixel 00 shows after release, gives the off current of
* the reset switch from SN into VRST.

.include rig.sp

.param dark  = 0
.param trow  = 4u
.param tedge = 10n
.param trel  = {6 * trow}
.param tlate = {trel + 10m}

VRST0  rst_src0  0 PWL(0 0 {trow} 0 {trow+tedge} {vdd})
VCLMP0 clmp_src0 0 PWL(0 0 {trel} 0 {trel+tedge} {vdd})
VSEL0  sel_src0  0 PWL(0 0 {trel+10u} 0 {trel+10u+tedge} {vdd} {trel+10u+trow} {vdd} {trel+10u+trow+tedge} 0
+                      {tlate} 0 {tlate+tedge} {vdd} {tlate+trow} {vdd} {tlate+trow+tedge} 0)
VSH    sh_src    0 PWL(0 {vdd} {trow} {vdd} {trow+tedge} 0 {trel+10u} 0 {trel+10u+tedge} {vdd} {trel+12u} {vdd} {trel+12u+tedge} 0
+                      {tlate} 0 {tlate+tedge} {vdd} {tlate+2u} {vdd} {tlate+2u+tedge} 0)
VIDLE  idle_src  0 0
RRST0  rst_src0  rst_n0   1k
RCLMP0 clmp_src0 clamp_n0 1k
RSEL0  sel_src0  sel0     1k
RSH    sh_src    sh       1k
RRST1  idle_src  rst_n1   1k
RCLMP1 idle_src  clamp_n1 1k
RSEL1  idle_src  sel1     1k

* off current of the reset switch
XFRONTR vddpix 0 vrst_meas vbar vddpix pd_r sn_r rotpix_front
XPDR    pd_r 0 rotpix_photodiode iph=0 dark=0
VAMM    vrst_meas vrst 0
VSNR    sn_r 0 {vrst}

.csparam tearly = {trel + 13u}
.csparam tlast  = {tlate + 3u}
.csparam tsn    = {trel + 10u - 0.1u}
.csparam tstop  = {tlate + trow + 1u}

.control
save v(out0) v(sn00)
tran 0.5u $&tstop
meas tran early_v find v(out0) at=$&tearly
meas tran late_v  find v(out0) at=$&tlast
meas tran sn_v    find v(sn00) at=$&tsn
let dark_mv = abs(late_v - early_v) * 1000
print dark_mv
alter VSNR dc = $&sn_v
save i(VAMM)
op
let reset_off_fa = i(VAMM) * 1e15
print reset_off_fa
.endc
.end
