* ---------------------------------------------------------------------------
* lpf_cmfb.spice   Switched-capacitor common-mode feedback
* ---------------------------------------------------------------------------
* Cs is refreshed to vcmo and vcmc while ph1 is high and shared with Cc while
* ph2 is high. The integrators pass their transfer phase as ph1, so the
* settling OTA never carries Cs.
.subckt lpf_cmfb outp outn cmc vcmo vcmc ph1 ph1_n ph2 ph2_n vdd vss

* ---------------------------------------------------------------------------
* Sense capacitors, 1 unit a side
* ---------------------------------------------------------------------------
XCsense_p    cmc      outp     sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XCsense_n    cmc      outn     sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65

* ---------------------------------------------------------------------------
* Switched capacitors, 2 units a side
* ---------------------------------------------------------------------------
* Cs is twice Cc. The extra load is seen only in the hold phase, where it
* adds phase margin, and the CMFB settles two thirds of its error a period.
XCswitch_p1  top_p    bottom_p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XCswitch_p2  top_p    bottom_p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XCswitch_n1  top_n    bottom_n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XCswitch_n2  top_n    bottom_n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65

* refresh
Xrefresh_bp  bottom_p vcmo     ph1   ph1_n   vdd vss lpf_tg
Xrefresh_bn  bottom_n vcmo     ph1   ph1_n   vdd vss lpf_tg
XMrefresh_tp      top_p          ph1   vcmc     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrefresh_tn      top_n          ph1   vcmc     vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* share
Xshare_bp    bottom_p outp     ph2   ph2_n   vdd vss lpf_tg
Xshare_bn    bottom_n outn     ph2   ph2_n   vdd vss lpf_tg
XMshare_tp        top_p          ph2   cmc      vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMshare_tn        top_n          ph2   cmc      vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lpf_cmfb
