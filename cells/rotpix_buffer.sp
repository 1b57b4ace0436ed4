* ---------------------------------------------------------------------------
* rotpix_buffer.sp  nanoamp source follower copying SN to N2
* ---------------------------------------------------------------------------
.subckt rotpix_buffer VDD VSS SN VBN N2
XMFOLLOW VDD SN  N2  VSS sg13_hv_nmos w=1u l=2u  $ 2 um2 against 1/f noise; its gate is part of C1
XMLOAD   N2  VBN VSS VSS sg13_hv_nmos w=1u l=8u  $ 10 nA from VBN, 8 um2 against 1/f noise, matched to the column's copy

* CB, four 9 x 9 um units
XCBA     N2  VSS cap_cmim w=9u l=9u              $ 4 x 128 fF limit the follower's noise bandwidth after release
XCBB     N2  VSS cap_cmim w=9u l=9u
XCBC     N2  VSS cap_cmim w=9u l=9u
XCBD     N2  VSS cap_cmim w=9u l=9u
.ends rotpix_buffer
