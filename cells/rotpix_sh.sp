* ---------------------------------------------------------------------------
* rotpix_sh.sp  column sample-and-hold on 2 pF
* ---------------------------------------------------------------------------
.subckt rotpix_sh VDD VSS COL SH OUT
* sample line inverter
XMINVP SH_N SH  VDD VDD sg13_hv_pmos w=1u   l=0.4u
XMINVN SH_N SH  VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* transmission gate
XMSWN  COL  SH   OUT VSS sg13_hv_nmos w=2u l=0.45u $ 10 kOhm class, tau 20 ns on 2 pF
XMSWP  COL  SH_N OUT VDD sg13_hv_pmos w=4u l=0.4u  $ twice the NMOS width to balance the charge kick

* hold capacitor, two units
XCSH1  OUT  VSS cap_cmim w=25.5u l=25.5u           $ 1 pF each
XCSH2  OUT  VSS cap_cmim w=25.5u l=25.5u
.ends rotpix_sh
