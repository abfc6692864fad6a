* ==============================================================================
* bias_nodesets.spice -- starting values of the bias and enable nodes, EN high
* ==============================================================================
* The bias lines start near their values. The inner nodes of cp_bias start
* there too: mismatch sample 25 at ss_hot and sample 20 of the model's
* mismatch table at ss_hot found no operating point ("trouble with node
* xtop.xbias.pct") when only the bias lines were set. IREF starts at
* 0.5 VDD. From 0.66 V the DC table of the model converged at the crossing
* ss_cold_bcs, where it fails from 0.5 VDD (trouble with node iref at
* OUT = 0.22 V), but sample 25 of the model's mismatch table at ss_hot then
* found no operating point at 0.55 V; from 0.60 V the crossing still
* failed. Values from nominal operating points (OUT at 0.40 V, UP on) of the
* extracted core:
*   node   tt 1.20 V 27 C   ss 1.14 V -20 C   ss 1.14 V 105 C   ff 1.26 V 105 C
*   pct    VDD - 0.147      VDD - 0.130       VDD - 0.177       VDD - 0.172
*   pcp    VDD - 0.190      VDD - 0.173       VDD - 0.221       VDD - 0.216
*   nref   0.175            0.157             0.213             0.205
*   ncn    0.169            0.150             0.208             0.203
*   ncm1   0.050            0.044             0.062             0.061
*   iref   0.559            0.695             0.552             0.382
.nodeset v(iref)={0.5*vdd} v(xtop.vbn)={0.22*vdd} v(xtop.vcn)=0.55 v(xtop.vcp)={vdd-0.7}
.nodeset v(xtop.vbp)={vdd-0.5} v(xtop.vpb)={vdd-0.55} v(xtop.vnb)=0.42
.nodeset v(xtop.xbias.pct)={vdd-0.16} v(xtop.xbias.pcp)={vdd-0.2}
.nodeset v(xtop.xbias.nref)=0.19 v(xtop.xbias.npb)=0.19 v(xtop.xbias.ncp)=0.19
.nodeset v(xtop.xbias.ncn)=0.18 v(xtop.xbias.ncm1)=0.055 v(xtop.xbias.ncm2)=0.055

* Enable logic with EN high: the blocks' own EN inverters low, and the OTA's
* enable-preset timer run out (timer high, preset low). These were set while
* every dummy mismatch sample at ss_cold found no operating point ("trouble
* with node xtop.xbias.enb"); the trouble then moved to other nodes, and
* what mended those samples was the sweep start at 0.55 V of
* dummy_mismatch.sp. No run has shown these lines needed on their own.
.nodeset v(xtop.xbias.enb)=0 v(xtop.xbuf.enb)=0 v(xtop.xota.enb)=0
.nodeset v(xtop.xota.timer)={vdd} v(xtop.xota.preset)=0 v(xtop.xota.presetb)={vdd}
