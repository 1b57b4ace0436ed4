* ---------------------------------------------------------------------------
* rotpix_cancel.sp  storage capacitor and clamp of the cancellation node
* ---------------------------------------------------------------------------
.subckt rotpix_cancel VDD N2 N3 VCLAMP CLAMP_N

* C2, four 9 x 9 um units, top plates on N3
XC2A    N3 N2                 cap_cmim     w=9u   l=9u    $ 4 x 128 fF for kT/C2; units match the drawn array
XC2B    N3 N2                 cap_cmim     w=9u   l=9u
XC2C    N3 N2                 cap_cmim     w=9u   l=9u
XC2D    N3 N2                 cap_cmim     w=9u   l=9u

XMCLAMP N3 CLAMP_N VCLAMP VDD sg13_hv_pmos w=0.3u l=0.8u  $ narrow for a small kick, long against DIBL leakage
.ends rotpix_cancel
