* ---------------------------------------------------------------------------
* lpf_tg.spice   Unit transmission gate, low-threshold devices
* ---------------------------------------------------------------------------
.subckt lpf_tg a b on on_n vdd vss

* n side, L min, 0.4 kOhm at 0 V at ss_cold
XMn a on   b vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* p side, W 6 for a 2.7 kOhm peak near 0.9 V at ss_cold
XMp a on_n b vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends lpf_tg
