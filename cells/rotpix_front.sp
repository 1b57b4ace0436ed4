* ---------------------------------------------------------------------------
* rotpix_front.sp  barrier gate and reset switch of the sense node
* ---------------------------------------------------------------------------
.subckt rotpix_front VDD VSS VRST VBAR RST_N PD SN
XMBAR SN VBAR  PD   VSS sg13_hv_nmos w=0.3u l=1u   $ narrow drain keeps C1 small, long against DIBL from SN
XMRST SN RST_N VRST VDD sg13_hv_pmos w=0.3u l=1.5u $ long channel for a low off current at 70 C
XMCAP VSS   SN    VSS  VSS sg13_hv_nmos w=1u   l=1u   $ 5 fF gate in inversion brings C1 to 7.5 fF
.ends rotpix_front
