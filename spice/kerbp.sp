* kerbp top level

.subckt kerbp vdda vddd vss clk rst_n vinp vinn vrefp vrefn vcm ibias trim3 trim2 trim1 trim0
+ douta doutb clkout

* Bias and VCMI
xbias ibias ibn1 ibn2 vcmi vdda vss kerbp_bias

* Encoder and phases
xenc clk rst_n ga gb x1 ix1 x2 ix2 run vddd vss kerbp_encoder
xphase clk rst_n ga gb x1 ix1 x2 ix2 run
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb
+ ca cb clko samp sampb vddd vss kerbp_phasegen
xcmclk clk rst rstb p1 p2 c1 c1b c2 c2b vddd vss kerbp_cmclk
xsgate p1e p2e p1x1 p1ix1 p2x2 p2ix2 p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vddd vss kerbp_sgate

* Resonators
xres1 vinp vinn r1p r1n qa qab qb qbb trim3 trim2 trim1 trim0 vrefp vrefn vcm vcmi ibn1
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb samp sampb
+ c1 c1b c2 c2b p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vdda vddd vss kerbp_res1
xres2 r1p r1n r2p r2n da2 da2b db2 db2b vrefp vrefn vcm vcmi ibn2
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb
+ c1 c1b c2 c2b p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vdda vddd vss kerbp_res2

* Quantizers, A at the end of p2 and B at the end of p1
xcmpa r2p r2n ca qa qab vddd vss kerbp_comparator
xcmpb r2p r2n cb qb qbb vddd vss kerbp_comparator

* Decision copies for RES2 and the output drivers
xout qa qb p1 p2 clko da2 da2b db2 db2b douta doutb clkout vddd vss kerbp_outbuf

* Estimated wire loads between blocks
* Phase lines run about 150 um of met2 to both resonators: 0.13 fF/um.
cwp1 p1 vss 20f
cwp1b p1b vss 20f
cwp2 p2 vss 20f
cwp2b p2b vss 20f
cwp1e p1e vss 20f
cwp1eb p1eb vss 20f
cwp2e p2e vss 20f
cwp2eb p2eb vss 20f
cwp1x1 p1x1 vss 20f
cwp1x1b p1x1b vss 20f
cwp1ix1 p1ix1 vss 20f
cwp1ix1b p1ix1b vss 20f
cwp2x2 p2x2 vss 20f
cwp2x2b p2x2b vss 20f
cwp2ix2 p2ix2 vss 20f
cwp2ix2b p2ix2b vss 20f
cwrst rst vss 20f
cwrstb rstb vss 20f
* Summing-side storage phases to both resonators, as the phase lines
cwp1x1s p1x1s vss 20f
cwp1x1sb p1x1sb vss 20f
cwp1ix1s p1ix1s vss 20f
cwp1ix1sb p1ix1sb vss 20f
cwp2x2s p2x2s vss 20f
cwp2x2sb p2x2sb vss 20f
cwp2ix2s p2ix2s vss 20f
cwp2ix2sb p2ix2sb vss 20f
* Sampling pulse to the first resonator, about 100 um
cwsamp samp vss 13f
cwsampb sampb vss 13f
* CMFB clocks to both OTAs, about 100 um each
cwc1 c1 vss 13f
cwc1b c1b vss 13f
cwc2 c2 vss 13f
cwc2b c2b vss 13f
* Interstage and comparator inputs, about 80 um each
cwr1p r1p vss 10f
cwr1n r1n vss 10f
cwr2p r2p vss 10f
cwr2n r2n vss 10f
* Decisions to both DACs, the copies and the drivers
cwqa qa vss 15f
cwqab qab vss 15f
cwqb qb vss 15f
cwqbb qbb vss 15f
cwda2 da2 vss 8f
cwda2b da2b vss 8f
cwdb2 db2 vss 8f
cwdb2b db2b vss 8f
cwca ca vss 8f
cwcb cb vss 8f
* References and bias across the core
cwvcmi vcmi vss 40f
cwibn1 ibn1 vss 10f
cwibn2 ibn2 vss 10f
.ends kerbp
