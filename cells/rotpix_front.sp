* ---------------------------------------------------------------------------
* rotpix_front.sp  barrier gate and reset switch of the sense node
* ---------------------------------------------------------------------------
.subckt rotpix_front VDD VSS VRST VBAR RST_N PD SN
XMBAR SN    VBAR  PD   VSS sg13_hv_nmos w=0.15u l=1u   $ narrowest drain on SN, long against DIBL from SN
XMRST SN    RST_N VRST VDD sg13_hv_pmos w=0.15u l=0.6u $ small channel charge for a small turn-off kick; n-well at VDD keeps its body bias
XMCAP VSS   SN    VSS  VSS sg13_hv_nmos w=1u    l=0.65u $ gate capacitor sets C1, channel at VSS so SN gains no junction
.ends rotpix_front
