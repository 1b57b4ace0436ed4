* ---------------------------------------------------------------------------
* rig.sp  tile, columns and photodiodes on bench supplies
* ---------------------------------------------------------------------------
* The tile has a supply of its own (vddpix) so that its current can be
* measured. The row lines and the sample line sh come from the deck.

.include ../cells/rotpix_pixel.sp
.include ../cells/rotpix_tile.sp
.include ../cells/rotpix_column.sp
.include photodiode.sp

* The reset level is fixed, because the barrier's drain on SN leaks more
* with reverse bias. The clamp level sits 200 mV below VDD, so the off clamp
* keeps a gate margin.
.param vrst   = 2.7
.param vclamp = {vdd - 0.2}
.param iref  = 2u
.param dark  = 1
.param iph00 = 0
.param iph01 = 0
.param iph10 = 0
.param iph11 = 0

* supplies and levels
VDD   vdd    0 {vdd}
VPIX  vddpix 0 {vdd}
VRST  vrst   0 {vrst}
VCLAMP vclamp 0 {vclamp}
* The PD set line is high at the operating point and falls over 20 us
* from 1 us on, as after power-up once the column biases have settled,
* which they have at the operating point. An operating point of the loop
* with PD floating at femtoamps does not converge, while PD tied to G has
* a diode's. The slow fall keeps XMSET's channel charge off PD, which would
* kick PD 30 to 50 mV down and leave G to relax from above for
* milliseconds.
.param pdset_end = 1u
VPDSET pdset_src 0 PWL(0 {vdd} {pdset_end} {vdd} {pdset_end + 20u} 0)
RPDSET pdset_src pdset 1k
IREF0 vdd iref0 DC {iref}
IREF1 vdd iref1 DC {iref}

XTILE vddpix 0 vrst vclamp pdset rst_n0 clamp_n0 sel0 rst_n1 clamp_n1 sel1
+     vbn0 vgtop0t vbp0 col0 vbn1 vgtop1t vbp1 col1
+     pd00 pd01 pd10 pd11 sn00 sn01 sn10 sn11 rotpix_tile

* The barrier amplifiers' rail comes from the column, through an ammeter
* each, because its current is drawn from VDD and belongs to the pixels.
VGTOP0 vgtop0 vgtop0t 0
VGTOP1 vgtop1 vgtop1t 0

* column readout with the column wire and a probe on each output
XCOL0  vdd 0 iref0 col0 vbn0 vgtop0 vbp0 sh out0 rotpix_column
XCOL1  vdd 0 iref1 col1 vbn1 vgtop1 vbp1 sh out1 rotpix_column
CWIRE0 col0 0 0.5p
CWIRE1 col1 0 0.5p
CPRB0  out0 0 10f
CPRB1  out1 0 10f

XPD00 pd00 0 rotpix_photodiode iph={iph00} dark={dark}
XPD01 pd01 0 rotpix_photodiode iph={iph01} dark={dark}
XPD10 pd10 0 rotpix_photodiode iph={iph10} dark={dark}
XPD11 pd11 0 rotpix_photodiode iph={iph11} dark={dark}
