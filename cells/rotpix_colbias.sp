* ---------------------------------------------------------------------------
* rotpix_colbias.sp  column load and pixel buffer bias from IREF
* ---------------------------------------------------------------------------
* IREF (2 uA) enters the diode XMREF. XMLOAD copies it twice onto the
* column. XMDIVIDE takes a twentieth through the PMOS diode XMPDIODE, whose
* tenth from XMPOUT sets VBN on a copy of the pixel's load transistor.

.subckt rotpix_colbias VDD VSS IREF COL VBN
XMREF    IREF  IREF  VSS VSS sg13_hv_nmos w=2u   l=2u  $ 2 uA, W/L of 1 halves its noise current reaching the column
XMLOAD   COL   IREF  VSS VSS sg13_hv_nmos w=4u   l=2u  $ 4 uA, saturated down to a 0.5 V column
XMDIVIDE PGATE IREF  VSS VSS sg13_hv_nmos w=0.2u l=4u  $ 100 nA, W/L a twentieth of the reference
XMPDIODE PGATE PGATE VDD VDD sg13_hv_pmos w=2u   l=2u  $ 100 nA diode
XMPOUT   VBN   PGATE VDD VDD sg13_hv_pmos w=0.4u l=8.5u $ 10 nA; longer than a tenth of the diode's W/L, as XMDIVIDE runs high
XMBIAS   VBN   VBN   VSS VSS sg13_hv_nmos w=1u   l=8u  $ copy of the pixel load, 10 nA per pixel
XCVBN1   VBN   VSS cap_cmim w=30u l=30u                $ 5.4 pF in all: VBN noise reaches every N2 of the column
XCVBN2   VBN   VSS cap_cmim w=30u l=30u
XCVBN3   VBN   VSS cap_cmim w=30u l=30u
XCVBN4   VBN   VSS cap_cmim w=30u l=30u
.ends rotpix_colbias
