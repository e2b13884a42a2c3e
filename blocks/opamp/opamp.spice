* Fully differential folded-cascode op-amp

.subckt opamp inp inn outp outn vcm vbn vdd vss

* constant-gm core in weak inversion, K = 4, current = n kT/q ln(4) / R
Xcore_p vbp vbn vbp vbp vdd vdd pair_pfet_w4_l16_f4_d1_abba_cs
Xcore_n1 vbn vbn vss vss mos_nfet_w8_l4_f1_d1
Xcore_n4 vbp vbn rs vss mos_nfet_w8_l4_f4_d1
Xcore_r rs vss vss res_xhigh_po_w2p85_l16p5_s4

* start-up: pulls vbp down until vbn rises
Xstart_up1 s3 vss vdd vdd mos_pfet_w0p5_l20_f1_d1
Xstart_up2 st vss s3 vdd mos_pfet_w0p5_l20_f1_d1
Xstart_sense st vbn vss vss mos_nfet_w4_l0p5_f2_d1
Xstart_kick vbp st vss vss mos_nfet_w1_l1_f1_d1

* cascode and folding-source biases
Xbias_pc vbpc vbpc vdd vdd mos_pfet_w1_l10_f1_d1
Xbias_pc_sink vbpc vbn vss vss mos_nfet_w4_l4_f1_d1
Xbias_nc vbnc vbnc vss vss mos_nfet_w1_l16_f1_d1
Xbias_nc_source vbnc vbp vdd vdd mos_pfet_w4_l16_f2_d1
Xbias_f vbpf vbpf vdd vdd mos_pfet_w4_l4_f1_d1
Xbias_f_sink vbpf vbn vss vss mos_nfet_w8_l4_f1_d1

* input pair and tail
Xtail tail vbn vss vss mos_nfet_w8_l4_f18_d1
Xpair fn fp inp inn tail vss pair_nfet_w10_l1_f4_d1_abba_cs

* folding sources and PMOS cascodes; fn feeds outn, fp feeds outp. The sources are single
* devices, whose short tracks load fn and fp less than one long pair would.
Xfold1 fn vbpf vdd vdd mos_pfet_w4_l4_f14_d1
Xfold2 fp vbpf vdd vdd mos_pfet_w4_l4_f14_d1
Xcascode_p outn outp vbpc vbpc fn fp vdd pair_pfet_w4_l0p5_f2_d1_abab_ss

* cascoded NMOS sinks, their gate from the CMFB; short, so that their gates load cmfb little
Xcascode_n outn outp vbnc vbnc sn sp vss pair_nfet_w4_l1_f2_d1_abab_ss
Xsink sn sp cmfb cmfb vss vss pair_nfet_w2_l0p5_f10_d1_abab_cs
Xsink_ref cmfb cmfb vss vss mos_nfet_w2_l0p5_f4_d1

* CMFB: output-gated halves of two pairs into a PMOS mirror of gain 2, then the sink reference
Xcm_tail1 ct1 vbn vss vss mos_nfet_w8_l4_f1_d1
Xcm_tail2 ct2 vbn vss vss mos_nfet_w8_l4_f1_d1
Xcm_pair1 cd vdd outp vcm ct1 vss pair_nfet_w2_l1_f1_d1_abab_cs
Xcm_pair2 cd vdd outn vcm ct2 vss pair_nfet_w2_l1_f1_d1_abab_cs
Xcm_mirror cd cmfb cd cd vdd vdd pair_pfet_w2_l1_f1_d1_abab_cs
Xcm_mirror2 cmfb cd vdd vdd mos_pfet_w2_l1_f1_d1

.ends opamp
