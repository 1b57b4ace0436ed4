rotpix_cancel block testbench
* ---------------------------------------------------------------------------
* cancel.sp  clamp kick, chain gain and leakage of the cancel node
* ---------------------------------------------------------------------------
.include ../../cells/rotpix_cancel.sp
.include ../../cells/rotpix_out.sp

* ---------------------------------------------------------------------------
* Levels and timing
* ---------------------------------------------------------------------------
.param vclamp  = {vdd - 0.15}
.param n2dark  = {vdd - 1.2}
.param n2swing = 1.0
.param tramp   = {n2swing / 24e3}
.param trelease = 5u
.param tfall   = 20u
.param tinject = 100u
.param tlength = 10u
.param iinject = 5n
.param treset  = 130u
.param vcolumn = 1.2
.param tedge   = 10n

* ---------------------------------------------------------------------------
* Supplies and lines
* ---------------------------------------------------------------------------
VDD    VDD    0 {vdd}
* The clamp level sits 150 mV below VDD like VRST. With VCLAMP at VDD the off
* clamp leaks about 20 pA into a bright N3 at ff_3v6_70c.
VCLAMP VCLAMP 0 {vclamp}
VCOL   COL    0 {vcolumn}
VSEL   SEL    0 0

* clamp released once (A, B, D) or released and closed again (C)
VCLMP1 clamp1 0 PWL(0 0 {trelease} 0 {trelease+tedge} {vdd})
VCLMP2 clamp2 0 PWL(0 0 {trelease} 0 {trelease+tedge} {vdd}
+                   {treset} {vdd} {treset+tedge} 0)
RCLMP1 clamp1 CLAMP_N1 1k
RCLMP2 clamp2 CLAMP_N2 1k

* buffer drives
* Each N2 is an ideal level behind the buffer's source conductance (340 nS)
* and CB, so the clamp kick and the injected charge see the pixel's N2.
VN2A src_a 0 {n2dark}
VN2B src_b 0 PWL(0 {n2dark} {tfall} {n2dark} {tfall+tramp} {n2dark-n2swing})
VN2C src_c 0 PWL(0 {n2dark} {tfall} {n2dark} {tfall+tramp} {n2dark-n2swing}
+                {treset} {n2dark-n2swing} {treset+tedge} {n2dark})
RN2A src_a N2A 2.9meg
RN2B src_b N2B 2.9meg
RN2C src_c N2C 2.9meg
RN2D src_b N2D 2.9meg
CBA  N2A 0 400f
CBB  N2B 0 400f
CBC  N2C 0 400f
CBD  N2D 0 400f

* ---------------------------------------------------------------------------
* Blocks under test
* ---------------------------------------------------------------------------
* A dark, B bright, C charge injection and reclamp, D without the follower
XCANCELA VDD N2A N3A VCLAMP CLAMP_N1 rotpix_cancel
XCANCELB VDD N2B N3B VCLAMP CLAMP_N1 rotpix_cancel
XCANCELC VDD N2C N3C VCLAMP CLAMP_N2 rotpix_cancel
XCANCELD VDD N2D N3D VCLAMP CLAMP_N1 rotpix_cancel

* output followers, deselected, on a column held by another row
XOUTA VDD 0 N3A SEL COL rotpix_out
XOUTB VDD 0 N3B SEL COL rotpix_out
XOUTC VDD 0 N3C SEL COL rotpix_out

* wire loads
CWN3A N3A 0 2f
CWN3B N3B 0 2f
CWN3C N3C 0 2f

* known charge into C and D
IINJC N3C 0 PWL(0 0 {tinject} 0 {tinject+tedge} {iinject}
+               {tinject+tlength} {iinject} {tinject+tlength+tedge} 0)
IINJD N3D 0 PWL(0 0 {tinject} 0 {tinject+tedge} {iinject}
+               {tinject+tlength} {iinject} {tinject+tlength+tedge} 0)

.csparam clamp_level = {vclamp}
.csparam charge = {iinject * (tlength + tedge)}

.tran 10n 10.1m 0 1u
.save v(N3A) v(N3B) v(N3C) v(N3D) v(N2B) v(N2C) v(N2D)

.control
run

* ---------------------------------------------------------------------------
* Clamp kick and dark drift
* ---------------------------------------------------------------------------
meas tran n3a_release find v(N3A) at=15u
meas tran n3a_end     find v(N3A) at=10.005m
let kick_mv       = (n3a_release - clamp_level) * 1e3
let drift_dark_mv = (n3a_end - n3a_release) * 1e3

* ---------------------------------------------------------------------------
* Chain gain and bright drift
* ---------------------------------------------------------------------------
meas tran n3b_before find v(N3B) at=19.9u
meas tran n3b_after  find v(N3B) at=90u
meas tran n2b_before find v(N2B) at=19.9u
meas tran n2b_after  find v(N2B) at=90u
meas tran n3b_end    find v(N3B) at=10.09m
let chain_gain      = (n3b_after - n3b_before) / (n2b_after - n2b_before)
let drift_bright_mv = (n3b_end - n3b_after) * 1e3

* ---------------------------------------------------------------------------
* Capacitance on N3
* ---------------------------------------------------------------------------
* N3 is read 15 us after the injected charge, so the buffer model has
* brought N2 back to its level.
meas tran n3c_before find v(N3C) at=99.9u
meas tran n3c_after  find v(N3C) at=125u
meas tran n2c_before find v(N2C) at=19.9u
meas tran n2c_after  find v(N2C) at=90u
meas tran n3c_ramp   find v(N3C) at=19.9u
let gain_c    = (n3c_before - n3c_ramp) / (n2c_after - n2c_before)
let ctotal    = charge / (n3c_before - n3c_after)
let c2_ff     = gain_c * ctotal * 1e15
let cn3_ff    = (1 - gain_c) * ctotal * 1e15

meas tran n3d_before find v(N3D) at=99.9u
meas tran n3d_after  find v(N3D) at=125u
meas tran n3d_ramp   find v(N3D) at=19.9u
meas tran n2d_before find v(N2D) at=19.9u
meas tran n2d_after  find v(N2D) at=90u
let gain_d       = (n3d_before - n3d_ramp) / (n2d_after - n2d_before)
let ctotal_d     = charge / (n3d_before - n3d_after)
let cn3_clamp_ff = (1 - gain_d) * ctotal_d * 1e15
let cn3_follower_ff = cn3_ff - cn3_clamp_ff - 2

* ---------------------------------------------------------------------------
* Reclamp while N2 rises
* ---------------------------------------------------------------------------
meas tran n3c_start find v(N3C) at=130u
meas tran n3c_clamp find v(N3C) at=150u
let n3_start_v     = n3c_start
let clamp_error_mv = (n3c_clamp - clamp_level) * 1e3

print kick_mv drift_dark_mv drift_bright_mv chain_gain
print c2_ff cn3_ff cn3_clamp_ff cn3_follower_ff
print n3_start_v clamp_error_mv
.endc

.end
