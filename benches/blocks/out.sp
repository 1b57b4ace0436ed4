rotpix_out block testbench
* ---------------------------------------------------------------------------
* out.sp  transfer, settling and select charge of the follower
* ---------------------------------------------------------------------------
.include ../../cells/rotpix_out.sp
.include ../../cells/rotpix_cancel.sp

* ---------------------------------------------------------------------------
* Levels and timing
* ---------------------------------------------------------------------------
.param vrst    = 2.7
.param vclamp  = {vdd - 0.2}
.param n2dark  = {vrst - 0.9}
.param n2swing = 1.0
.param tramp   = {n2swing / 24e3}
.param trelease = 5u
.param tfall   = 10u
.param tread   = 10.1m
.param trow    = 20u
.param tedge   = 10n
.param icolumn = 4u

* ---------------------------------------------------------------------------
* Supplies and lines
* ---------------------------------------------------------------------------
VDD    VDD    0 {vdd}
VCLAMP VCLAMP 0 {vclamp}

VCLMP clamp_src 0 PWL(0 0 {trelease} 0 {trelease+tedge} {vdd})
RCLMP clamp_src CLAMP_N 1k

* Row 0 holds the column until the first read, row D (dark) follows with a
* rising step and row B (bright) with a falling one. Both waited 10 ms
* deselected, so their follower sources have crept up as in a frame.
VSEL0 sel0_src 0 PWL(0 {vdd} {tread} {vdd} {tread+tedge} 0)
VSELD seld_src 0 PWL(0 0 {tread} 0 {tread+tedge} {vdd} {tread+trow} {vdd}
+                    {tread+trow+tedge} 0)
VSELB selb_src 0 PWL(0 0 {tread+trow} 0 {tread+trow+tedge} {vdd})
RSEL0 sel0_src SEL0 1k
RSELD seld_src SELD 1k
RSELB selb_src SELB 1k

* held N2 levels behind C2
VN2D N2D 0 {n2dark}
VN2B N2B 0 PWL(0 {n2dark} {tfall} {n2dark} {tfall+tramp} {n2dark-n2swing})
VN30 N30 0 {vclamp - n2swing}

* ---------------------------------------------------------------------------
* Blocks under test
* ---------------------------------------------------------------------------
XOUT0 VDD 0 N30 SEL0 COL rotpix_out
XOUTD VDD 0 N3D SELD COL rotpix_out
XOUTB VDD 0 N3B SELB COL rotpix_out
XCANCELD VDD N2D N3D VCLAMP CLAMP_N rotpix_cancel
XCANCELB VDD N2B N3B VCLAMP CLAMP_N rotpix_cancel

* column load
ICOL COL 0 {icolumn}
CCOL COL 0 2.5p

* static transfer, selected, N3 swept below VCLAMP
VTOP  n3_top 0 {vclamp}
VOFF  N3T n3_top 0
XOUTT VDD 0 N3T VDD COLT rotpix_out
ICOLT COLT 0 {icolumn}

.save v(N3T) v(COLT) v(COL) v(N3D) v(N3B)

.control

* ---------------------------------------------------------------------------
* Transfer and linearity
* ---------------------------------------------------------------------------
* N3 runs from VCLAMP down by 1.2 V in 10 mV steps. The fit covers the top
* 1.0 V (points 20 to 120), which holds the dark end where the select
* switch leaves triode first.
dc VOFF -1.2 0 0.01
let x = v(N3T)[20,120]
let y = v(COLT)[20,120]
let xmean = mean(x)
let ymean = mean(y)
let gain = mean((x - xmean) * (y - ymean)) / mean((x - xmean) * (x - xmean))
let residual = y - ymean - gain * (x - xmean)
let col_dark_v   = y[100]
let col_bright_v = y[0]
let swing_v      = col_dark_v - col_bright_v
let inl_pct      = 100 * vecmax(abs(residual)) / swing_v
let gain_top     = (y[100] - y[90]) / 0.1
let gain_mid     = (y[55] - y[45]) / 0.1
let gain_bottom  = (y[10] - y[0]) / 0.1
compose gains values gain_top gain_mid gain_bottom
let gain_spread_pct = 100 * (vecmax(gains) - vecmin(gains)) / gain
print col_dark_v col_bright_v swing_v gain inl_pct
print gain_top gain_mid gain_bottom gain_spread_pct

* ---------------------------------------------------------------------------
* Reads of a dark and a bright row
* ---------------------------------------------------------------------------
tran 10n 10.14m 0 1u

meas tran col_start  find v(COL) at=10.1m
meas tran col_rise2  find v(COL) at=10.102m
meas tran col_dark   find v(COL) at=10.11999m
meas tran col_fall2  find v(COL) at=10.122m
meas tran col_bright find v(COL) at=10.13999m
let settle_rise_pct = 100 * abs(col_rise2 - col_dark) / abs(col_dark - col_start)
let settle_fall_pct = 100 * abs(col_fall2 - col_bright) / abs(col_dark - col_bright)
let step_rise_v = col_dark - col_start
let step_fall_v = col_dark - col_bright
let col_read_dark_v = col_dark

* N3 falls by the follower's gate charge on select, with N2 held
meas tran n3d_before find v(N3D) at=10.0999m
meas tran n3d_after  find v(N3D) at=10.11999m
meas tran n3b_before find v(N3B) at=10.1199m
meas tran n3b_after  find v(N3B) at=10.13999m
let n3_step_dark_mv   = (n3d_before - n3d_after) * 1e3
let n3_step_bright_mv = (n3b_before - n3b_after) * 1e3

print step_rise_v step_fall_v settle_rise_pct settle_fall_pct
print col_read_dark_v n3_step_dark_mv n3_step_bright_mv
.endc

.end
