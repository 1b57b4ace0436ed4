* ---------------------------------------------------------------------------
* rotpix_cancel.sp  storage capacitor and clamp of the cancellation node
* ---------------------------------------------------------------------------
.subckt rotpix_cancel VDD N2 N3 VCLAMP CLAMP_N
XC2     N3 N2                 cap_cmim     w=16u  l=16u   $ 390 fF for kT/C2, shielded top plate on N3
XMCLAMP N3 CLAMP_N VCLAMP VDD sg13_hv_pmos w=0.3u l=0.8u  $ narrow for a small kick, long against DIBL leakage
.ends rotpix_cancel
