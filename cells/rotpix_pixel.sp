* ---------------------------------------------------------------------------
* rotpix_pixel.sp  reset-noise-cancelling pixel
* ---------------------------------------------------------------------------

.subckt rotpix_pixel VDD VSS VRST VCLAMP VBAR VBN RST_N CLAMP_N SEL PD SN COL
XFRONT  VDD VSS VRST VBAR RST_N PD SN  rotpix_front
XBUFFER VDD VSS SN VBN N2              rotpix_buffer
XCANCEL VDD N2 N3 VCLAMP CLAMP_N       rotpix_cancel
XOUT    VDD VSS N3 SEL COL             rotpix_out

* estimated wire loads, removed once the tile is drawn
CWSN  SN  VSS 1f
CWN2  N2  VSS 2f
CWN3  N3  VSS 2f
.ends rotpix_pixel
