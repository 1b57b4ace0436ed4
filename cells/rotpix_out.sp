* ---------------------------------------------------------------------------
* rotpix_out.sp  output follower and row select of the pixel
* ---------------------------------------------------------------------------
.subckt rotpix_out VDD VSS N3 SEL COL
XMFOLLOW VDD    N3  SOURCE VSS sg13_hv_nmos w=2u l=0.45u  $ shortest and narrow, so its channel takes little charge from N3 on select
XMSELECT SOURCE SEL COL    VSS sg13_hv_nmos w=4u l=0.45u  $ wide so the dark level is not clipped
.ends rotpix_out
