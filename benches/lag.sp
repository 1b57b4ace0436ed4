* rotpix lag bench: light steps and a bright frame through the barrier
* ---------------------------------------------------------------------------
* lag.sp  lag and ghost of one pixel over three 10 ms frames
* ---------------------------------------------------------------------------

.include rig.sp
.include phases.sp

* ---------------------------------------------------------------------------
* Light levels and cases
* ---------------------------------------------------------------------------
* Case 1 steps pixel 00 from long dark to a quarter of full scale, case 2
* from a quarter to three quarters, case 3 from a bright frame to dark. The
* step falls at the start of frame 1's reset. Pixel 10 holds the level after
* the step from the operating point. Column 1 stays dark, so each row has
* its own dark reference.
.param fullscale = {0.8 / 15e-6 * 1.602176634e-19}
.param tint      = 10m
.param frame     = {2 * trow + tsettle + tint}
.param tstep     = {frame}
.param bright    = 1
.param quarter   = {0.25 * fullscale / tint}
.param case      = 1
.param before    = {case == 2 ? quarter : case == 3 ? bright * fullscale / tint : 0}
.param after     = {case == 1 ? quarter : case == 2 ? 3 * quarter : 0}
.param iph10     = {after}

* fill and spill
* With fill = 1, VBAR is pulsed to vbar_fill once in every reset of row 0,
* after row 1's sample, so the spill from row 1's photodiodes lands on SN
* nodes that are reset next.
.param fill      = 0
.param vbar_fill = 1.8
.param tfill     = 1u
.param fill_at   = {tsample + 0.2u}

XROW0 rst_n0 clamp_n0 sel0 sh_a 0    rotpix_row_phases start=0      tint1={tint} tint2={tint} tint3={tint} track=1
XROW1 rst_n1 clamp_n1 sel1 sh_b sh_a rotpix_row_phases start={trow} tint1={tint} tint2={tint} tint3={tint}
RSH   sh_b sh 1k

* light step on pixel 00
ISTEP pd00 0 PWL(0 {before} {tstep} {before} {tstep+tedge} {after})

.csparam case      = {case}
.csparam before    = {before}
.csparam after     = {after}
.csparam bright    = {bright}
.csparam iph10     = {iph10}
.csparam tint      = {tint}
.csparam tstep     = {tstep}
.csparam release0  = {trow + tsettle}
.csparam release1  = {frame + trow + tsettle}
.csparam release2  = {2 * frame + trow + tsettle}
.csparam fill      = {fill}
.csparam vbar_fill = {vbar_fill}
.csparam vbar_dc   = {vbar}
.csparam tfill     = {tfill}
.csparam fill_at   = {fill_at}
.csparam frame     = {frame}
.csparam tedge     = {tedge}
.csparam trow      = {trow}
.csparam tstop     = {3 * frame + trow}

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* One transient per case
* ---------------------------------------------------------------------------
set names = ( dark_step light_step ghost )
foreach index 1 2 3
  alterparam case = $index
  reset

  * VBAR pulse in each of the three frames
  if fill > 0.5
    let pulse = vector(26)
    let pulse[1] = vbar_dc
    let k = 0
    while k < 3
      let start = k * frame + fill_at
      let pulse[2 + 8 * k] = start
      let pulse[3 + 8 * k] = vbar_dc
      let pulse[4 + 8 * k] = start + tedge
      let pulse[5 + 8 * k] = vbar_fill
      let pulse[6 + 8 * k] = start + tfill
      let pulse[7 + 8 * k] = vbar_fill
      let pulse[8 + 8 * k] = start + tfill + tedge
      let pulse[9 + 8 * k] = vbar_dc
      let k = k + 1
    end
    alter @VBAR[pwl] = pulse
  end

  save v(out0) v(out1) v(sh) v(vbar) v(pd00) v(sn00) v(xtile.xp00.n2) v(xtile.xp00.n3) v(pd10) v(sn10) v(sn01)
  tran 0.5u $&tstop
  wrdata lag_$names[$index].dat v(out0) v(out1) v(sh) v(vbar) v(pd00) v(sn00) v(xtile.xp00.n2) v(xtile.xp00.n3) v(pd10) v(sn10) v(sn01)
  print case before after iph10 tint tstep frame trow release0 release1 release2 fill vbar_fill vbar_dc > lag_$names[$index].params
end
.endc
.end
