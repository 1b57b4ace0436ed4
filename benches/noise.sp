* rotpix noise bench: read noise of pixel 00 referred to C1
* ---------------------------------------------------------------------------
* noise.sp  .noise estimate at clamp release and at the read
* ---------------------------------------------------------------------------
* A short transient opens the reset switches of row 0 and finds the level at
* which each SN sits once the turn-off kick has landed. Both SN of row 0 are
* then pinned there through 1 Ohm, so the off reset switch and the junctions
* are biased as after release, and the pin's current carries their noise.
* Three .noise runs:
*   release  RST_N high, CLAMP_N low, output v(N3, N2)
*   front    the same state, output the current into the SN pin
*   read     RST_N high, CLAMP_N high, SEL and SH high, output OUT
* An AC sweep in the release state gives the admittance that SN sees (C1 and
* the conductance that sets SN's time constant). An AC run in the read state
* gives C1, the chain gain, N3's share and the transfer from SN to OUT. Row
* lines are quiet DC levels. The photodiode's dark current is off.
* measure/noisebench.py splits and weights the contributions.
*
* Inner nets are named as in the schematic (xtile.xp00.n3). On the drawn
* tile signoff renames them to its flat, labelled nets (xtile.xp00_n3). A
* misspelt node would only add a dangling one, so the post stops when a
* tile net that the run names is not in the extracted netlist.

.include rig.sp

.param dark     = 0
.param rst_v0   = 0
.param clamp_v0 = 0
.param sel_v0   = 0
.param sh_v0    = {vdd}
.param rpin     = 100T
.param sn00_v0  = {vrst}
.param sn01_v0  = {vrst}
.param n300_v0  = {vclamp}
.param n301_v0  = {vclamp}
.param pd00_v0  = 1
.param pd01_v0  = 1
.param pd10_v0  = 1
.param pd11_v0  = 1
.param vbn0_v0  = 0.55
.param vbn1_v0  = 0.55
.param col0_v0  = 0
.param col1_v0  = 0
.param out0_v0  = 0
.param out1_v0  = 0

* row lines
VRSTN0 rst_n0   0 PULSE({rst_v0} {vdd} 5u 10n 10n 1 2)
VCLMP0 clamp_n0 0 PULSE({clamp_v0} {vdd} 26u 10n 10n 1 2)
VSEL0  sel0     0 PULSE({sel_v0} {vdd} 28u 10n 10n 1 2)
VSH    sh       0 {sh_v0}
VIDLE  idle     0 0
RRST1  idle rst_n1   1k
RCLMP1 idle clamp_n1 1k
RSEL1  idle sel1     1k

* SN pins, open (100 TOhm) for the transient, 1 Ohm after it
VPIN   sn00_pin 0 DC {sn00_v0} AC 1
RPIN   sn00 sn00_pin {rpin}
HPIN   pin_current 0 VPIN 1
VPIN01 sn01_pin 0 {sn01_v0}
RPIN01 sn01 sn01_pin {rpin}

* The photodiodes float in the dark, on nothing but the barrier's
* subthreshold current, and Newton does not converge on them. After the
* transient they are pinned at the level that the operating point in reset
* gave them.
VPD00  pd00_pin 0 {pd00_v0}
RPD00  pd00 pd00_pin {rpin}
VPD01  pd01_pin 0 {pd01_v0}
RPD01  pd01 pd01_pin {rpin}
VPD10  pd10_pin 0 {pd10_v0}
RPD10  pd10 pd10_pin {rpin}
VPD11  pd11_pin 0 {pd11_v0}
RPD11  pd11 pd11_pin {rpin}

* N3 of row 0 floats in the read state. Held through 1 TOhm it left Newton
* without a solution at ff_3v6_70c, so it is held at its level at release
* through 1 GOhm and 1e22 H instead. That is a plain DC path for the
* operating point and open in the noise and AC runs (the choke resonates
* with C2 near 2.5 uHz), where N3 floats on the off clamp alone.
VHOLD00 n300_hold 0 {n300_v0}
RHOLD00 xtile.xp00.n3 n300_choke 1G
LHOLD00 n300_choke n300_hold 1e22
VHOLD01 n301_hold 0 {n301_v0}
RHOLD01 xtile.xp01.n3 n301_choke 1G
LHOLD01 n301_choke n301_hold 1e22

* starting levels from the transient and the release state
.nodeset v(xtile.xp00.n3)={n300_v0} v(xtile.xp01.n3)={n301_v0}
.nodeset v(pd00)={pd00_v0} v(pd01)={pd01_v0} v(pd10)={pd10_v0} v(pd11)={pd11_v0}
.nodeset v(vbn0)={vbn0_v0} v(vbn1)={vbn1_v0}
.nodeset v(col0)={col0_v0} v(col1)={col1_v0} v(out0)={out0_v0} v(out1)={out1_v0}

.csparam supply = {vdd}

.control
set wr_singlescale
set wr_vecnames

* levels 20 us after the reset switches open, and at the read
save v(sn00) v(sn01) v(pd00) v(pd01) v(pd10) v(pd11) v(vbn0) v(vbn1) v(col0) v(col1) v(out0) v(out1)
tran 10n 40u
meas tran sn_release find v(sn00) at=25u
meas tran sn01_release find v(sn01) at=25u
print sn_release > noise.params
set sn00_level = $&sn_release
set sn01_level = $&sn01_release
foreach node pd00 pd01 pd10 pd11 vbn0 vbn1
  let start_level = v($node)[0]
  set start_value = $&start_level
  alterparam {$node}_v0 = $start_value
end
foreach node col0 col1 out0 out1
  let read_level = v($node)[length(v($node)) - 1]
  set {$node}_read = $&read_level
end

* release state, both SN pinned
alterparam rst_v0 = $&supply
alterparam sn00_v0 = $sn00_level
alterparam sn01_v0 = $sn01_level
alterparam rpin = 1
reset
save all
op
let pin_fa = i(VPIN) * 1e15
print pin_fa >> noise.params
let level = v(xtile.xp00.n3)
set n300_level = $&level
let level = v(xtile.xp01.n3)
set n301_level = $&level
let level = v(vbn0)
set vbn0_level = $&level
let level = v(vbn1)
set vbn1_level = $&level
noise v(xtile.xp00.n3, xtile.xp00.n2) VPIN dec 20 1m 10g 1
setplot previous
wrdata release.dat all
noise v(pin_current) VPIN dec 20 1m 10g 1
setplot previous
wrdata front.dat all
ac dec 20 1m 10g
let admittance_re = -real(i(VPIN))
let admittance_im = -imag(i(VPIN))
wrdata admittance.dat admittance_re admittance_im

* read state
alterparam clamp_v0 = $&supply
alterparam sel_v0 = $&supply
alterparam n300_v0 = $n300_level
alterparam n301_v0 = $n301_level
alterparam vbn0_v0 = $vbn0_level
alterparam vbn1_v0 = $vbn1_level
alterparam col0_v0 = $col0_read
alterparam col1_v0 = $col1_read
alterparam out0_v0 = $out0_read
alterparam out1_v0 = $out1_read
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
