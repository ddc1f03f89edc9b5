* ---------------------------------------------------------------------------
* lpf_int4.spice   Fourth integrator, I4
* ---------------------------------------------------------------------------
* sump is the summing node whose charge moves outp (the OTA's inverting
* input), sumn the one that moves outn. Top-plate and summing-node switches
* stay near vcmi, so each is a single nfet_01v8_lvt (W 2, L 0.15).
* Transfers in ph2, samples in ph1.
.subckt lpf_int4 v3p v3n v5p v5n outp outn vcmi vcmo vbp vbpc vbn vbnc vcmc
+ ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n cha cha_n chb chb_n reset reset_n vdd vss

* ---------------------------------------------------------------------------
* Amplifier, common-mode feedback and arrays
* ---------------------------------------------------------------------------
Xota    sumn sump outp outn cmc vbp vbpc vbn vbnc cha cha_n chb chb_n vdd vss lpf_ota
Xcmfb   outp outn cmc vcmo vcmc ph2 ph2_n ph1 ph1_n vdd vss                   lpf_cmfb
Xcaps   sump outp sumn outn
+       from3_top_p from3_bottom_p from3_top_n from3_bottom_n
+       from5_top_p from5_bottom_p from5_top_n from5_bottom_n                  lpf_caps4

* ---------------------------------------------------------------------------
* From V3, +1
* ---------------------------------------------------------------------------
Xfrom3_sample_p  v3p            from3_bottom_p ph1  ph1_n  vdd vss lpf_tg
Xfrom3_sample_n  v3n            from3_bottom_n ph1  ph1_n  vdd vss lpf_tg
Xfrom3_return_p  from3_bottom_p vcmo           ph2  ph2_n  vdd vss lpf_tg
Xfrom3_return_n  from3_bottom_n vcmo           ph2  ph2_n  vdd vss lpf_tg
XMfrom3_reset_p   from3_top_p    ph1e  vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrom3_reset_n   from3_top_n    ph1e  vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrom3_dump_p    from3_top_p    ph2e  sump     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrom3_dump_n    from3_top_n    ph2e  sumn     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* From V5, -1
* ---------------------------------------------------------------------------
Xfrom5_sample_p  v5n            from5_bottom_p ph1  ph1_n  vdd vss lpf_tg
Xfrom5_sample_n  v5p            from5_bottom_n ph1  ph1_n  vdd vss lpf_tg
Xfrom5_return_p  from5_bottom_p vcmo           ph2  ph2_n  vdd vss lpf_tg
Xfrom5_return_n  from5_bottom_n vcmo           ph2  ph2_n  vdd vss lpf_tg
XMfrom5_reset_p   from5_top_p    ph1e  vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrom5_reset_n   from5_top_n    ph1e  vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrom5_dump_p    from5_top_p    ph2e  sump     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrom5_dump_n    from5_top_n    ph2e  sumn     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
* Summing nodes go to vcmi and the outputs to each other, while the running
* CMFB holds their common mode at vcmo. Outputs tied to vcmo would push the
* common-mode imbalance of every OTA into the reference.
XMreset_sum_p     sump           reset vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreset_sum_n     sumn           reset vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset_out       outp           outn           reset reset_n vdd vss lpf_tg

.ends lpf_int4
