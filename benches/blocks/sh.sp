rotpix_sh block testbench
* ---------------------------------------------------------------------------
* sh.sp  sampling, pedestal and hold droop of the column S/H
* ---------------------------------------------------------------------------
.include ../../cells/rotpix_sh.sp

* ---------------------------------------------------------------------------
* Levels and timing
* ---------------------------------------------------------------------------
.param vlow      = 0.8
.param vmid      = 1.2
.param vhigh     = 1.6
.param rcolumn   = 10k
.param tsample   = 5u
.param tread     = 10u
.param tlong     = 20u
.param tpedestal = 10u
.param thold     = 10u
.param tmove     = 11u
.param tdroop    = 100u
.param tedge     = 10n
.param tstop     = 115u

* ---------------------------------------------------------------------------
* Supplies and lines
* ---------------------------------------------------------------------------
VDD VDD 0 {vdd}

* sample lines
* The settling line samples the old level, holds it, then samples the step
* for 20 us, so the value at 2 us and the final value come from one run.
VSHSETTLE sh_settle_src 0 PWL(0 {vdd} {tsample} {vdd} {tsample+tedge} 0
+                        {tread} 0 {tread+tedge} {vdd}
+                        {tread+tlong} {vdd} {tread+tlong+tedge} 0)
VSHPED    sh_ped_src    0 PWL(0 {vdd} {tpedestal} {vdd} {tpedestal+tedge} 0)
VSHHOLD   sh_hold_src   0 PWL(0 {vdd} {thold} {vdd} {thold+tedge} 0)

* column drives
* Every column comes through 10 kOhm, which stands for the pixel follower's
* output resistance, and carries the 0.5 pF column wire.
VCOLRISE  col_rise_src  0 PWL(0 {vlow} {tread} {vlow} {tread+tedge} {vhigh})
VCOLFALL  col_fall_src  0 PWL(0 {vhigh} {tread} {vhigh} {tread+tedge} {vlow})
VCOLLOW   col_low_src   0 {vlow}
VCOLMID   col_mid_src   0 {vmid}
VCOLHIGH  col_high_src  0 {vhigh}
VCOLUP    col_up_src    0 PWL(0 {vlow} {tmove} {vlow} {tmove+tedge} {vhigh})
VCOLDOWN  col_down_src  0 PWL(0 {vhigh} {tmove} {vhigh} {tmove+tedge} {vlow})

* ---------------------------------------------------------------------------
* Blocks under test
* ---------------------------------------------------------------------------
* settling, rising and falling step
RSHRISE  sh_settle_src SH_RISE  1k
RSHFALL  sh_settle_src SH_FALL  1k
RCOLRISE col_rise_src  COL_RISE {rcolumn}
RCOLFALL col_fall_src  COL_FALL {rcolumn}
XSHRISE  VDD 0 COL_RISE SH_RISE OUT_RISE rotpix_sh
XSHFALL  VDD 0 COL_FALL SH_FALL OUT_FALL rotpix_sh

* pedestal at three column levels
RSHLOW   sh_ped_src   SH_LOW   1k
RSHMID   sh_ped_src   SH_MID   1k
RSHHIGH  sh_ped_src   SH_HIGH  1k
RCOLLOW  col_low_src  COL_LOW  {rcolumn}
RCOLMID  col_mid_src  COL_MID  {rcolumn}
RCOLHIGH col_high_src COL_HIGH {rcolumn}
XSHLOW   VDD 0 COL_LOW  SH_LOW  OUT_LOW  rotpix_sh
XSHMID   VDD 0 COL_MID  SH_MID  OUT_MID  rotpix_sh
XSHHIGH  VDD 0 COL_HIGH SH_HIGH OUT_HIGH rotpix_sh

* droop, held level with the column moved across the open switch
RSHUP    sh_hold_src  SH_UP    1k
RSHDOWN  sh_hold_src  SH_DOWN  1k
RCOLUP   col_up_src   COL_UP   {rcolumn}
RCOLDOWN col_down_src COL_DOWN {rcolumn}
XSHUP    VDD 0 COL_UP   SH_UP   OUT_UP   rotpix_sh
XSHDOWN  VDD 0 COL_DOWN SH_DOWN OUT_DOWN rotpix_sh

* column wire and output probe
CWRISE COL_RISE 0 0.5p
CWFALL COL_FALL 0 0.5p
CWLOW  COL_LOW  0 0.5p
CWMID  COL_MID  0 0.5p
CWHIGH COL_HIGH 0 0.5p
CWUP   COL_UP   0 0.5p
CWDOWN COL_DOWN 0 0.5p
CPRISE OUT_RISE 0 10f
CPFALL OUT_FALL 0 10f
CPLOW  OUT_LOW  0 10f
CPMID  OUT_MID  0 10f
CPHIGH OUT_HIGH 0 10f
CPUP   OUT_UP   0 10f
CPDOWN OUT_DOWN 0 10f

.csparam vlow      = {vlow}
.csparam vmid      = {vmid}
.csparam vhigh     = {vhigh}
.csparam tread     = {tread}
.csparam tlong     = {tlong}
.csparam tpedestal = {tpedestal}
.csparam tmove     = {tmove}
.csparam tdroop    = {tdroop}
.csparam tstop     = {tstop}

.tran 5n {tstop} 0 20n
.save v(OUT_RISE) v(OUT_FALL) v(OUT_LOW) v(OUT_MID) v(OUT_HIGH) v(OUT_UP) v(OUT_DOWN)

.control
* A failed meas keeps the value it had, so every result starts at a
* sentinel and meas_failures counts the ones still holding it.
set sentinel = -1e30
run

* Measurements print seven digits, so every output is taken as its offset
* from the nominal column level in uV to keep sub-ppm resolution.
let rise_uv = (v(OUT_RISE) - vhigh) * 1e6
let fall_uv = (v(OUT_FALL) - vlow)  * 1e6
let low_uv  = (v(OUT_LOW)  - vlow)  * 1e6
let mid_uv  = (v(OUT_MID)  - vmid)  * 1e6
let high_uv = (v(OUT_HIGH) - vhigh) * 1e6
let up_uv   = (v(OUT_UP)   - vlow)  * 1e6
let down_uv = (v(OUT_DOWN) - vhigh) * 1e6

* ---------------------------------------------------------------------------
* Settling 2 us after SH rises
* ---------------------------------------------------------------------------
let tbefore  = tread - 10n
let tsettled = tread + 2u
let tfinal   = tread + tlong - 10n

let rise_start_uv = $sentinel
let rise_2us_uv   = $sentinel
let rise_final_uv = $sentinel
let fall_start_uv = $sentinel
let fall_2us_uv   = $sentinel
let fall_final_uv = $sentinel
meas tran rise_start_uv find rise_uv at=$&tbefore
meas tran rise_2us_uv   find rise_uv at=$&tsettled
meas tran rise_final_uv find rise_uv at=$&tfinal
meas tran fall_start_uv find fall_uv at=$&tbefore
meas tran fall_2us_uv   find fall_uv at=$&tsettled
meas tran fall_final_uv find fall_uv at=$&tfinal

let step_rise_v     = 1e-6 * (rise_final_uv - rise_start_uv)
let step_fall_v     = 1e-6 * (fall_start_uv - fall_final_uv)
let settle_rise_pct = 1e-4 * abs(rise_2us_uv - rise_final_uv) / step_rise_v
let settle_fall_pct = 1e-4 * abs(fall_2us_uv - fall_final_uv) / step_fall_v

* time to 0.1%
let rise_error_pct = 1e-4 * abs(rise_uv - rise_final_uv) / step_rise_v
let fall_error_pct = 1e-4 * abs(fall_uv - fall_final_uv) / step_fall_v
let rise_settled_s = $sentinel
let fall_settled_s = $sentinel
meas tran rise_settled_s when rise_error_pct=0.1 cross=last from=$&tread to=$&tfinal
meas tran fall_settled_s when fall_error_pct=0.1 cross=last from=$&tread to=$&tfinal
let settle_rise_ns = 1e9 * (rise_settled_s - tread)
let settle_fall_ns = 1e9 * (fall_settled_s - tread)

* ---------------------------------------------------------------------------
* Pedestal as SH falls
* ---------------------------------------------------------------------------
let tsampled = tpedestal - 10n
let theld    = tpedestal + 2u

let low_sampled_uv  = $sentinel
let low_held_uv     = $sentinel
let mid_sampled_uv  = $sentinel
let mid_held_uv     = $sentinel
let high_sampled_uv = $sentinel
let high_held_uv    = $sentinel
meas tran low_sampled_uv  find low_uv  at=$&tsampled
meas tran low_held_uv     find low_uv  at=$&theld
meas tran mid_sampled_uv  find mid_uv  at=$&tsampled
meas tran mid_held_uv     find mid_uv  at=$&theld
meas tran high_sampled_uv find high_uv at=$&tsampled
meas tran high_held_uv    find high_uv at=$&theld

let pedestal_0v8_mv = 1e-3 * (low_held_uv - low_sampled_uv)
let pedestal_1v2_mv = 1e-3 * (mid_held_uv - mid_sampled_uv)
let pedestal_1v6_mv = 1e-3 * (high_held_uv - high_sampled_uv)
compose pedestals values pedestal_0v8_mv pedestal_1v2_mv pedestal_1v6_mv
let pedestal_spread_mv = vecmax(pedestals) - vecmin(pedestals)

* ---------------------------------------------------------------------------
* Droop of the held level
* ---------------------------------------------------------------------------
* The droop window opens 1 us after the column moves, so the step coupled
* through the open switch is not counted as droop. Leakage is largest at
* ff_3v6_70c, so that corner sets the figure.
let tdroop_start = tmove + 1u
let tdroop_end   = tdroop_start + tdroop

let up_start_uv   = $sentinel
let up_end_uv     = $sentinel
let down_start_uv = $sentinel
let down_end_uv   = $sentinel
meas tran up_start_uv   find up_uv   at=$&tdroop_start
meas tran up_end_uv     find up_uv   at=$&tdroop_end
meas tran down_start_uv find down_uv at=$&tdroop_start
meas tran down_end_uv   find down_uv at=$&tdroop_end

let droop_0v8_mv = 1e-3 * (up_end_uv - up_start_uv)
let droop_1v6_mv = 1e-3 * (down_end_uv - down_start_uv)

* ---------------------------------------------------------------------------
* Failed measurements
* ---------------------------------------------------------------------------
compose measured values rise_start_uv rise_2us_uv rise_final_uv
+ fall_start_uv fall_2us_uv fall_final_uv rise_settled_s fall_settled_s
+ low_sampled_uv low_held_uv mid_sampled_uv mid_held_uv high_sampled_uv
+ high_held_uv up_start_uv up_end_uv down_start_uv down_end_uv
let meas_failures = mean(measured lt -1e29) * length(measured)

print step_rise_v step_fall_v settle_rise_pct settle_fall_pct
print settle_rise_ns settle_fall_ns
print pedestal_0v8_mv pedestal_1v2_mv pedestal_1v6_mv pedestal_spread_mv
print droop_0v8_mv droop_1v6_mv
print meas_failures
.endc

.end
