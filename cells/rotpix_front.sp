* ---------------------------------------------------------------------------
* rotpix_front.sp  barrier gate and reset switch of the sense node
* ---------------------------------------------------------------------------
.subckt rotpix_front VDD VSS VRST VBAR RST_N PD SN
XMBAR SN VBAR  PD   VSS sg13_hv_nmos w=0.3u l=1u   $ narrow drain keeps C1 small, long against DIBL from SN
XMRST SN RST_N VRST VDD sg13_hv_pmos w=0.15u l=0.6u $ small channel charge, so the turn-off kick stays near 16 mV
XMCAP SN    VSS   SN   VDD sg13_hv_pmos w=0.4u l=1.9u $ 4 fF in inversion; its p+ junctions offset the barrier drain's leak when hot
.ends rotpix_front
