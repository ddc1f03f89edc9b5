* ---------------------------------------------------------------------------
* lpf_ota.spice   Chopped folded-cascode OTA
* ---------------------------------------------------------------------------
.subckt lpf_ota inp inn outp outn cmc vbp vbpc vbn vbnc cha cha_n chb chb_n vdd vss

* ---------------------------------------------------------------------------
* Input chopper
* ---------------------------------------------------------------------------
* Each chopper switch is one device of the type that conducts best at its
* node: nfet at vcmi and at the folding nodes, pfet at the loads.
* switch, W 1, no DC current, about 1 kOhm at vcmi
XMchop_in_1   gate_a  cha   inp     vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMchop_in_2   gate_b  cha   inn     vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMchop_in_3   gate_b  chb   inp     vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMchop_in_4   gate_a  chb   inn     vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Tail and input pair
* ---------------------------------------------------------------------------
* The pair's bulks sit on the tail node, so the body effect does not eat the
* tail's headroom at vcmi and ss_cold. Large arrays use m= with the same mult=
* so that the kit scales their mismatch by the whole area.
* tail, gm/ID 12, L 1, 15 x 2.1 uA
XMtail     tail    vbp     vdd     vdd   sky130_fd_pr__pfet_01v8_lvt W=5 L=1   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=15 mult=15

* pair, gm/ID 19, L 0.5, 16 uA, gm 0.31 mS
XMpair_a   fold_n  gate_a  tail    tail  sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=72 mult=72
XMpair_b   fold_p  gate_b  tail    tail  sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=72 mult=72

* ---------------------------------------------------------------------------
* Fold sinks, four tenths on the common-mode control
* ---------------------------------------------------------------------------
* sink, gm/ID 12, L 4 for gds and noise, 8 x 1.85 uA
XMsink_n   fold_n  vbn     vss     vss   sky130_fd_pr__nfet_01v8_lvt W=3 L=4   nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58  m=8  mult=8
XMsink_p   fold_p  vbn     vss     vss   sky130_fd_pr__nfet_01v8_lvt W=3 L=4   nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58  m=8  mult=8

* CM sink, same unit, 6 x 1.9 uA
XMcmc_n    fold_n  cmc     vss     vss   sky130_fd_pr__nfet_01v8_lvt W=3 L=4   nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58  m=6  mult=6
XMcmc_p    fold_p  cmc     vss     vss   sky130_fd_pr__nfet_01v8_lvt W=3 L=4   nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58  m=6  mult=6

* ---------------------------------------------------------------------------
* Folding-node chopper
* ---------------------------------------------------------------------------
* switch, W 2, 9.8 uA through about 0.4 kOhm, 4 mV of the 20 mV budget
XMchop_fold_1 ncas_n  cha   fold_n  vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMchop_fold_2 ncas_p  cha   fold_p  vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMchop_fold_3 ncas_p  chb   fold_n  vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMchop_fold_4 ncas_n  chb   fold_p  vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Cascodes, not chopped
* ---------------------------------------------------------------------------
* The cascode branch carries 9.8 uA at tt and 8.2 uA at ss_cold, because a
* folded cascode pulls an output up with no more than that current. At 3.6 uA
* int2 slewed for half of each transfer phase at ss_cold (failure note 28).

* cascode, gm/ID 19, L 2, gm/gds 180, 6 x 1.6 uA
XMncas_n   outn    vbnc    ncas_n  vss   sky130_fd_pr__nfet_01v8     W=5 L=2   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6  mult=6
XMncas_p   outp    vbnc    ncas_p  vss   sky130_fd_pr__nfet_01v8     W=5 L=2   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6  mult=6

* cascode, gm/ID 12 for 35 mV less VDSAT than at 10, L 2, 12 x 0.8 uA
XMpcas_n   outn    vbpc    pcas_n  vdd   sky130_fd_pr__pfet_01v8_lvt W=5 L=2   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
XMpcas_p   outp    vbpc    pcas_p  vdd   sky130_fd_pr__pfet_01v8_lvt W=5 L=2   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12

* ---------------------------------------------------------------------------
* Load chopper and loads
* ---------------------------------------------------------------------------
* switch, W 4, L 0.35, 9.8 uA through about 1.1 kOhm, 11 mV of the 20 mV budget
XMchop_load_1 pcas_n  cha_n load_n  vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMchop_load_2 pcas_p  cha_n load_p  vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMchop_load_3 pcas_p  chb_n load_n  vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMchop_load_4 pcas_n  chb_n load_p  vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load, on vbp at 0.26 V, gm/ID 12, 12 x 0.8 uA. L 2 gives gm/gds 34 against
* 20 at the tail's L 1, which keeps the gain at the larger current.
XMload_n   load_n  vbp     vdd     vdd   sky130_fd_pr__pfet_01v8_lvt W=5 L=2   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
XMload_p   load_p  vbp     vdd     vdd   sky130_fd_pr__pfet_01v8_lvt W=5 L=2   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12

.ends lpf_ota
