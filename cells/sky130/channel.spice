* empix channel, SKY130, sized before the tool existed, for 1.2 V

* Sizes are in um. The layout script draws every instance from these lines,
* so a size changed here reaches the layout with `make layout`. Mirrors and
* cores are built from equal unit devices, so their ratios hold at every corner.

* Ports
*   IN        detector electrode, DC coupled, 0 to 100 pA flowing in
*   OUT       shaper output, rises for positive charge, drives 50 fF into a
*             10 fF discriminator input
*   VDDA      1.2 V supply shared with the pixel counters
*   VSS       quiet ground, substrate and input reference
*   IREF_CSA  2 uA sunk by the strip, CSA header diode
*   IREF_SH   0.5 uA sunk by the strip, shaper header diode
*   IREF_FB   1.5 nA sunk by the strip, mirrored 1:1 into the R_FED replica
*   VCN       0.77 V, NMOS cascode gates
*   VCP       not connected in the biased core
.subckt channel IN OUT VDDA VSS IREF_CSA IREF_SH IREF_FB VCN VCP

* csa core, 8 uA
XMN1_0 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XMN1_1 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XMN1_2 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XMN1_3 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XMN1_4 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XMN1_5 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XMN1_6 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XMN1_7 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XMN2_0 csa_out VCN n1c VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XMN2_1 csa_out VCN n1c VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XMN2_2 csa_out VCN n1c VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XMN2_3 csa_out VCN n1c VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XMN2_4 csa_out VCN n1c VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XMN2_5 csa_out VCN n1c VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XMN2_6 csa_out VCN n1c VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XMN2_7 csa_out VCN n1c VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XMP4_0 csa_out VBP vxc vxc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XMP4_1 csa_out VBP vxc vxc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XMP4_2 csa_out VBP vxc vxc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XMP4_3 csa_out VBP vxc vxc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XMP4_4 csa_out VBP vxc vxc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XMP4_5 csa_out VBP vxc vxc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XMP4_6 csa_out VBP vxc vxc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XMP4_7 csa_out VBP vxc vxc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XMP5_0 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_1 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_2 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_3 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_4 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_5 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_6 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_7 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_8 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_9 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_10 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_11 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_12 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_13 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_14 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_15 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_16 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_17 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_18 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_19 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_20 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_21 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_22 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5_23 vxc hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3

* csa header mirror, 1:4, with gate filter
* Each 1.5/3 unit carries 0.33 uA, so that IREF_CSA stays 0.35 V above VSS
* at ss, -40 C and 1.14 V, where the strip's sink needs 0.3 V.
XMP6_0 IREF_CSA IREF_CSA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP6_1 IREF_CSA IREF_CSA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP6_2 IREF_CSA IREF_CSA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP6_3 IREF_CSA IREF_CSA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP6_4 IREF_CSA IREF_CSA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP6_5 IREF_CSA IREF_CSA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XRFC0 IREF_CSA rfc1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRFC1 rfc1 rfc2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRFC2 rfc2 rfc3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRFC3 rfc3 rfc4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRFC4 rfc4 rfc5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRFC5 rfc5 hgc VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XCFC hgc VDDA sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* csa feedback: C_F and R_FED, eight devices in series
XCF0 IN csa_out sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XMRF0 IN fbg rf1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRF1 rf1 fbg rf2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRF2 rf2 fbg rf3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRF3 rf3 fbg rf4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRF4 rf4 fbg rf5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRF5 rf5 fbg rf6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRF6 rf6 fbg rf7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRF7 rf7 fbg csa_out VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1

* replica core, 1/8 of the csa core, self-biased at the input level
XMN1R n1r rc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XMN2R rc VCN n1r VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XMP4R rc VBP vxr vxr sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XMP5R0 vxr hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5R1 vxr hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5R2 vxr hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3

* IREF_FB mirror, 1:1, into the R_FED replica
* The strip sinks IREF_FB, because fbg sits as little as 0.12 V below VDDA.
XMPF0 IREF_FB IREF_FB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4
XMPF1 fbg IREF_FB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4

* R_FED replica: eight diode-connected copies in parallel on the replica core
XMRR0 fbg fbg rc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRR1 fbg fbg rc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRR2 fbg fbg rc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRR3 fbg fbg rc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRR4 fbg fbg rc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRR5 fbg fbg rc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRR6 fbg fbg rc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRR7 fbg fbg rc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1

* input pmos gate bias: a long diode keeps each header's drain an overdrive,
* not a threshold, below VDDA; its sink comes from the header mirror, so the
* bias starts with IREF_CSA alone
XMPS0 nbias hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMPS1 nbias hgc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMNBD nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5
XMNB VBP nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5
XMPB VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4

* shaper input: R_I in series with C_DIFF, 21 units
* R_I C_DIFF (14 ns) and the shaper core's own closed loop (about 10 ns) make
* the integrating pole together. OUT carries no capacitor, and the R_I C_DIFF
* part follows the passive corners as R_SH C_SH does.
XRI0 csa_out xd VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XCD0 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD1 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD2 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD3 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD4 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD5 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD6 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD7 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD8 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD9 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD10 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD11 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD12 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD13 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD14 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD15 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD16 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD17 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD18 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD19 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD20 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* shaper feedback: C_SH 3 units, R_SH 16 strips
XCSH0 x OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCSH1 x OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCSH2 x OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XRSH0 x rs1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH1 rs1 rs2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH2 rs2 rs3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH3 rs3 rs4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH4 rs4 rs5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH5 rs5 rs6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH6 rs6 rs7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH7 rs7 rs8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH8 rs8 rs9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH9 rs9 rs10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH10 rs10 rs11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH11 rs11 rs12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH12 rs12 rs13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH13 rs13 rs14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH14 rs14 rs15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRSH15 rs15 OUT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35

* shaper core, 2 uA
XMN1S0 n1s x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XMN1S1 n1s x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XMN2S0 OUT VCN n1s VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XMN2S1 OUT VCN n1s VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XMP4S0 OUT VBP vxs vxs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XMP4S1 OUT VBP vxs vxs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XMP5S0 vxs hgs VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5S1 vxs hgs VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5S2 vxs hgs VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5S3 vxs hgs VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5S4 vxs hgs VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5S5 vxs hgs VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5S6 vxs hgs VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP5S7 vxs hgs VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3

* shaper header mirror, 1:4, with gate filter
XMP8_0 IREF_SH IREF_SH VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XMP8_1 IREF_SH IREF_SH VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3
XRFS0 IREF_SH rfs1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRFS1 rfs1 rfs2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRFS2 rfs2 rfs3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRFS3 rfs3 rfs4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRFS4 rfs4 rfs5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRFS5 rfs5 hgs VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XCFS hgs VDDA sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends channel
