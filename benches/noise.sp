* rotpix noise bench: read noise of pixel 00 referred to C1
* ---------------------------------------------------------------------------
* noise.sp  .noise estimate at clamp release and at the read
* ---------------------------------------------------------------------------
* A short transient opens the reset switch and finds the level at which SN
* sits once the turn-off kick has landed. A bench current on SN then holds
* the .noise operating point at that level, so the off reset switch is
* biased as it is after release. Two .noise runs follow:
*   release  RST_N high, CLAMP_N low, output v(N3, N2)
*   read     RST_N high, CLAMP_N high, SEL and SH high, output OUT
* An AC run in the read state gives the conversion gain. Row lines are
* quiet DC levels here. The photodiode's dark current is off.
* measure/noisebench.py splits and weights the contributions.

.include rig.sp

.param dark     = 0
.param rst_v0   = 0
.param clamp_v0 = 0
.param sel_v0   = 0
.param sh_v0    = {vdd}
.param ibal     = 0

VRSTN0 rst_n0   0 PULSE({rst_v0} {vdd} 5u 10n 10n 1 2)
VCLMP0 clamp_n0 0 {clamp_v0}
VSEL0  sel0     0 {sel_v0}
VSH    sh       0 {sh_v0}
VIDLE  idle     0 0
RRST1  idle rst_n1   1k
RCLMP1 idle clamp_n1 1k
RSEL1  idle sel1     1k
IBAL   sn00 0 DC {ibal} AC 1

* N3 floats in the read state and the operating point does not converge.
* 1 TOhm to its level at release holds it for the .noise run. Its own noise
* is a bench artefact and is left out of the sum.
.param n3_v0 = {vdd}
VHOLD  n3_hold 0 {n3_v0}
RHOLD  xtile.xp00.n3 n3_hold 1T

* The same for SN, whose level IBAL sets. 100 TOhm keeps the time constant
* on C1 near a second, far beyond the integration.
.param sn_v0 = {vdd - 0.15}
VHOLDS sn_hold 0 {sn_v0}
RHOLDC sn00 sn_hold 100T

* pixel 01 shares row 0 and floats too, on the other column
RHOLDS xtile.xp01.sn vrst   1G
RHOLDN xtile.xp01.n3 vddpix 1G

* Newton does not find the read state from its default start
.nodeset v(sn00)={sn_v0} v(xtile.xp00.n3)={n3_v0} v(xtile.xp01.sn)={vdd-0.15} v(xtile.xp01.n3)={vdd}

.csparam supply = {vdd}

.control
* level of SN 20 us after the reset switch opens
save v(sn00)
tran 10n 25u
meas tran sn_release find v(sn00) at=25u
print sn_release > noise.params
set sn_hold = $&sn_release

* bench current that holds SN there with the switch open
alterparam rst_v0 = $&supply
reset
save v(sn00)
dc IBAL -200f 200f 0.05f
meas dc ibal_hold find i-sweep when v(sn00)=$sn_hold
print ibal_hold >> noise.params
set ibal_value = $&ibal_hold
alterparam ibal = $ibal_value
alterparam sn_v0 = $sn_hold
reset

* release state
save all
op
let sn_op = v(sn00)
print sn_op >> noise.params
set n3_release = $&v(xtile.xp00.n3)
noise v(xtile.xp00.n3, xtile.xp00.n2) IBAL dec 20 1m 10g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata release.dat all

* read state
alterparam clamp_v0 = $&supply
alterparam sel_v0 = $&supply
alterparam n3_v0 = $n3_release
reset
save all
noise v(out0) IBAL dec 20 1m 10g 1
setplot noise3
wrdata read.dat all
ac lin 1 1k 1k
let z_out = mag(v(out0))
let z_n3 = mag(v(xtile.xp00.n3))
let z_sn = mag(v(sn00))
print z_out z_n3 z_sn >> noise.params
.endc
.end
