* ---------------------------------------------------------------------------
* phases.sp  row and column phases of the readout sequence
* ---------------------------------------------------------------------------
* Row time 4 us. A frame of a row is reset (1 row time), settle (5 row
* times), integrate (tint) and read (1 row time, SH high for its first 2 us).
* The next frame's reset follows the read at once. Lines swing 0 to vdd with
* 10 ns edges through 1 kOhm.

.param trow    = 4u
.param tedge   = 10n
.param tsettle = 20u
.param tsample = 2u

* Three frames of one row, integrating tint1, tint2 and tint3, each reset
* right after the previous read. The row sits in reset from time 0, so an
* operating point finds it there with its light flowing; the first reset
* ends one row time after start. A deck that stops after frame 2 sees the
* row go into its next reset and no more. SH_HI SH_LO is the row's share of
* the column's sample line: the rows' shares are chained in series. With
* track=1 the sample line is high until the first reset ends. A held S/H
* output has no DC path, and the operating point does not converge without
* one.
.subckt rotpix_row_phases RST_N CLAMP_N SEL SH_HI SH_LO start=0 tint1=300u tint2=10m tint3=10m track=0
.param c1 = {start + trow}
.param i1 = {c1 + tsettle}
.param s1 = {i1 + tint1}
.param r2 = {s1 + trow}
.param c2 = {r2 + trow}
.param i2 = {c2 + tsettle}
.param s2 = {i2 + tint2}
.param r3 = {s2 + trow}
.param c3 = {r3 + trow}
.param i3 = {c3 + tsettle}
.param s3 = {i3 + tint3}
.param e3 = {s3 + trow}

VRST  rst_src  0 PWL(0 0 {c1} 0 {c1+tedge} {vdd} {r2} {vdd} {r2+tedge} 0 {c2} 0 {c2+tedge} {vdd}
+                    {r3} {vdd} {r3+tedge} 0 {c3} 0 {c3+tedge} {vdd})
VCLMP clmp_src 0 PWL(0 0 {i1} 0 {i1+tedge} {vdd} {r2} {vdd} {r2+tedge} 0 {i2} 0 {i2+tedge} {vdd}
+                    {r3} {vdd} {r3+tedge} 0 {i3} 0 {i3+tedge} {vdd})
VSEL  sel_src  0 PWL(0 0 {s1} 0 {s1+tedge} {vdd} {r2} {vdd} {r2+tedge} 0
+                    {s2} 0 {s2+tedge} {vdd} {r3} {vdd} {r3+tedge} 0
+                    {s3} 0 {s3+tedge} {vdd} {e3} {vdd} {e3+tedge} 0)
VSH   SH_HI SH_LO PWL(0 {track*vdd} {c1} {track*vdd} {c1+tedge} 0 {s1} 0 {s1+tedge} {vdd} {s1+tsample} {vdd} {s1+tsample+tedge} 0
+                    {s2} 0 {s2+tedge} {vdd} {s2+tsample} {vdd} {s2+tsample+tedge} 0
+                    {s3} 0 {s3+tedge} {vdd} {s3+tsample} {vdd} {s3+tsample+tedge} 0)

RRST  rst_src  RST_N   1k
RCLMP clmp_src CLAMP_N 1k
RSEL  sel_src  SEL     1k
.ends rotpix_row_phases
