* ---------------------------------------------------------------------------
* lpf_int1.spice   First integrator, input and self-termination
* ---------------------------------------------------------------------------
* sump is the summing node whose charge moves outp (the OTA's inverting
* input), sumn the one that moves outn. Top-plate and summing-node switches
* stay near vcmi, so each is a single nfet_01v8_lvt (W 2, L 0.15).
* Transfers in ph1, samples in ph2.
.subckt lpf_int1 inp inn i2p i2n outp outn vcmi vcmo vbp vbpc vbn vbnc vcmc
+ ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n cha cha_n chb chb_n reset reset_n vdd vss

* ---------------------------------------------------------------------------
* Amplifier, common-mode feedback and arrays
* ---------------------------------------------------------------------------
Xota    sumn sump outp outn cmc vbp vbpc vbn vbnc cha cha_n chb chb_n vdd vss lpf_ota
Xcmfb   outp outn cmc vcmo vcmc ph1 ph1_n ph2 ph2_n vdd vss                   lpf_cmfb
Xcaps   sump outp sumn outn
+       input_top_p input_bottom_p input_top_n input_bottom_n
+       self_top_p self_bottom_p self_top_n self_bottom_n
+       from2_top_p from2_bottom_p from2_top_n from2_bottom_n                  lpf_caps1

* ---------------------------------------------------------------------------
* Input branch, +2, bottom plates shorted in transfer
* ---------------------------------------------------------------------------
Xinput_sample_p  inp            input_bottom_p ph2  ph2_n  vdd vss lpf_tg
Xinput_sample_n  inn            input_bottom_n ph2  ph2_n  vdd vss lpf_tg
Xinput_short     input_bottom_p input_bottom_n ph1  ph1_n  vdd vss lpf_tg
XMinput_reset_p   input_top_p    ph2e  vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_reset_n   input_top_n    ph2e  vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_dump_p    input_top_p    ph1e  sump     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_dump_n    input_top_n    ph1e  sumn     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Self-termination, -1, fully delayed
* ---------------------------------------------------------------------------
Xself_sample_p   outn           self_bottom_p  ph2  ph2_n  vdd vss lpf_tg
Xself_sample_n   outp           self_bottom_n  ph2  ph2_n  vdd vss lpf_tg
Xself_return_p   self_bottom_p  vcmo           ph1  ph1_n  vdd vss lpf_tg
Xself_return_n   self_bottom_n  vcmo           ph1  ph1_n  vdd vss lpf_tg
XMself_reset_p    self_top_p     ph2e  vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMself_reset_n    self_top_n     ph2e  vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMself_dump_p     self_top_p     ph1e  sump     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMself_dump_n     self_top_n     ph1e  sumn     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* From I2, -1
* ---------------------------------------------------------------------------
Xfrom2_sample_p  i2n            from2_bottom_p ph2  ph2_n  vdd vss lpf_tg
Xfrom2_sample_n  i2p            from2_bottom_n ph2  ph2_n  vdd vss lpf_tg
Xfrom2_return_p  from2_bottom_p vcmo           ph1  ph1_n  vdd vss lpf_tg
Xfrom2_return_n  from2_bottom_n vcmo           ph1  ph1_n  vdd vss lpf_tg
XMfrom2_reset_p   from2_top_p    ph2e  vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrom2_reset_n   from2_top_n    ph2e  vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrom2_dump_p    from2_top_p    ph1e  sump     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrom2_dump_n    from2_top_n    ph1e  sumn     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
* Summing nodes go to vcmi and the outputs to each other, while the running
* CMFB holds their common mode at vcmo. Outputs tied to vcmo would push the
* common-mode imbalance of every OTA into the reference.
XMreset_sum_p     sump           reset vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreset_sum_n     sumn           reset vcmi     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset_out       outp           outn           reset reset_n vdd vss lpf_tg

.ends lpf_int1
