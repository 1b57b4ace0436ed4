* rotpix noise bench: read noise of pixel 00 referred to C1
* ---------------------------------------------------------------------------
* noise.sp  .noise estimate at clamp release and at the read
* ---------------------------------------------------------------------------
* A short transient opens the reset switch and finds the level at which SN
* sits once the turn-off kick has landed. SN is then pinned there through
* 1 Ohm, so the off reset switch and the junctions are biased as after
* release, and the pin's current carries their noise. Three .noise runs:
*   release  RST_N high, CLAMP_N low, output v(N3, N2)
*   front    the same state, output the current into the SN pin
*   read     RST_N high, CLAMP_N high, SEL and SH high, output OUT
* An AC run in the read state gives C1, the chain gain and N3's share. Row lines are
* quiet DC levels. The photodiode's dark current is off.
* measure/noisebench.py splits and weights the contributions.

.include rig.sp

.param dark     = 0
.param rst_v0   = 0
.param clamp_v0 = 0
.param sel_v0   = 0
.param sh_v0    = {vdd}
.param sn_v0    = {vrst}
.param rpin     = 100T
.param n3_v0    = {vdd}
.param pd00_v0  = 1
.param pd01_v0  = 1
.param pd10_v0  = 1
.param pd11_v0  = 1
.param vbn0_v0  = 0.55
.param vbn1_v0  = 0.55

VRSTN0 rst_n0   0 PULSE({rst_v0} {vdd} 5u 10n 10n 1 2)
VCLMP0 clamp_n0 0 {clamp_v0}
VSEL0  sel0     0 {sel_v0}
VSH    sh       0 {sh_v0}
VIDLE  idle     0 0
RRST1  idle rst_n1   1k
RCLMP1 idle clamp_n1 1k
RSEL1  idle sel1     1k

* SN pin, open (100 TOhm) for the transient, 1 Ohm after it
VPIN   sn_pin 0 DC {sn_v0} AC 1
RPIN   sn00 sn_pin {rpin}
HPIN   pin_current 0 VPIN 1

* Row 0's photodiodes float in the dark, and the operating point with the
* reset open does not converge. After the transient they are pinned at the
* level that the operating point in reset gave them.
VPD00  pd00_pin 0 {pd00_v0}
RPD00  pd00 pd00_pin {rpin}
VPD01  pd01_pin 0 {pd01_v0}
RPD01  pd01 pd01_pin {rpin}

* N3 floats in the read state. 1 TOhm to its level at release holds it for
* the operating point. Its noise is a bench artefact, left out of the sum.
VHOLD  n3_hold 0 {n3_v0}
RHOLD  xtile.xp00.n3 n3_hold 1T

* pixel 01 shares row 0 and floats too, on the other column
RHOLDS xtile.xp01.sn vrst   1G
RHOLDN xtile.xp01.n3 vclamp 1G

* Newton does not find the floating nodes from its default start. The
* photodiodes and VBN start where the operating point in reset had them,
* and a failed point falls back to a 2 ms pseudo-transient that lets VBN
* settle.
.nodeset v(xtile.xp00.n3)={n3_v0} v(xtile.xp01.sn)={vrst} v(xtile.xp01.n3)={vdd}
.nodeset v(pd00)={pd00_v0} v(pd01)={pd01_v0} v(pd10)={pd10_v0} v(pd11)={pd11_v0}
.nodeset v(vbn0)={vbn0_v0} v(vbn1)={vbn1_v0}

.csparam supply = {vdd}

.control
set wr_singlescale
set wr_vecnames

* level of SN 20 us after the reset switch opens
save v(sn00) v(pd00) v(pd01) v(pd10) v(pd11) v(vbn0) v(vbn1)
tran 10n 25u
meas tran sn_release find v(sn00) at=25u
print sn_release > noise.params
set sn_level = $&sn_release
foreach node pd00 pd01 pd10 pd11 vbn0 vbn1
  let start_level = v($node)[0]
  set start_value = $&start_level
  alterparam {$node}_v0 = $start_value
end
optran 1 1 1 1u 2m 0

* release state, SN pinned at that level
alterparam rst_v0 = $&supply
alterparam sn_v0 = $sn_level
alterparam rpin = 1
reset
save all
op
let n3_rel = v(xtile.xp00.n3)
set n3_release = $&n3_rel
let pin_fa = i(VPIN) * 1e15
print pin_fa >> noise.params
noise v(xtile.xp00.n3, xtile.xp00.n2) VPIN dec 20 1m 10g 1
setplot previous
wrdata release.dat all
noise v(pin_current) VPIN dec 20 1m 10g 1
setplot previous
wrdata front.dat all

* read state
alterparam clamp_v0 = $&supply
alterparam sel_v0 = $&supply
alterparam n3_v0 = $n3_release
reset
save all
noise v(out0) VPIN dec 20 1m 10g 1
setplot previous
wrdata read.dat all
ac lin 1 1k 1k
let chain_ac = mag(v(out0))
let n3_ac = mag(v(xtile.xp00.n3))
let c1_ac = mag(i(VPIN)) / (2 * pi * 1k)
print chain_ac n3_ac c1_ac >> noise.params

* transfer from SN to OUT over frequency, which the front-end current
* noise sees once it has charged C1
ac dec 20 1m 10g
let transfer = mag(v(out0))
wrdata transfer.dat transfer
.endc
.end
