* ---------------------------------------------------------------------------
* rotpix_buffer.sp  nanoamp source follower copying SN to N2
* ---------------------------------------------------------------------------
.subckt rotpix_buffer VDD VSS SN VBN N2
XMFOLLOW VDD SN  N2  VSS sg13_hv_nmos w=0.6u l=1u $ 0.6 um2 against 1/f noise without much gate charge on C1
XMLOAD   N2  VBN VSS VSS sg13_hv_nmos w=0.5u l=4u $ 10 nA, long for output resistance and matching to VBN
XCB      N2  VSS cap_cmim w=16u l=16u             $ 400 fF limits the follower's noise bandwidth after release
.ends rotpix_buffer
