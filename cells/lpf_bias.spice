* ---------------------------------------------------------------------------
* lpf_bias.spice   Constant-gm bias and common-mode references
* ---------------------------------------------------------------------------
.subckt lpf_bias vbp vbpc vbn vbnc vcmc vcmc_return vcmi vcmo vdd vss

* ---------------------------------------------------------------------------
* Constant-gm core
* ---------------------------------------------------------------------------
* The p side runs in weak inversion like the input pair, so the pair's gm
* follows 1/R. L is 2 because drain-induced barrier lowering between the
* diode (0.4 V) and the K = 4 device (1.1 V) skews their ratio by 30 % to
* 80 % at L = 0.5, differently at each corner.

* K = 1 and K = 4, gm/ID 18, L 2, 2 uA
XMcore_p1   core_g  core_g  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt W=7 L=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=16 mult=16
XMcore_p4   vbn     core_g  core_r  core_r  sky130_fd_pr__pfet_01v8_lvt W=7 L=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=64 mult=64

* 43 kOhm, gm R of 1.5 at tt
XRcore      vdd     core_r  vss             sky130_fd_pr__res_high_po w=1.41 l=189

* mirror, the sink unit, gm/ID 12, L 4
XMcore_n1   vbn     vbn     vss     vss     sky130_fd_pr__nfet_01v8_lvt W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcore_n2   core_g  vbn     vss     vss     sky130_fd_pr__nfet_01v8_lvt W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* With the core at zero current the weak pull-up lifts sense and the kick
* device pulls core_g down into vbn. Running, the sense mirror holds sense
* near 20 mV and the kick device is reverse biased.

* pull-up, 0.5 uA at tt
XMstart_up    sense  vss     vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense, the sink unit, 1.9 uA available
XMstart_sense sense  vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* kick
XMstart_kick  core_g sense   vbn     vss  sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Current-source bias
* ---------------------------------------------------------------------------
* the OTA's tail unit as diode, gm/ID 12, L 1, 2 uA
XMvbp_n     vbp     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMvbp_p     vbp     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---------------------------------------------------------------------------
* Cascode biases
* ---------------------------------------------------------------------------
* Each cascode gate is a replica of its cascode at the same current density,
* raised by 2 uA through 138 kOhm, which leaves 0.28 V at tt (0.25 V at
* ss_cold) across the sinks and the loads.

* n replica, gm/ID 19, L 2
XMvbnc_p    vbnc    vbp     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMvbnc_n    vbnc    vbnc    shift_n vss  sky130_fd_pr__nfet_01v8     W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRshift_n   shift_n vss     vss          sky130_fd_pr__res_high_po w=1.41 l=580

* p replica, gm/ID 12, L 2, two units at the p cascode's 0.8 uA a unit
XRshift_p   vdd     shift_p vss          sky130_fd_pr__res_high_po w=1.41 l=580
XMvbpc_p    vbpc    vbpc    shift_p vdd  sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XMvbpc_n    vbpc    vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------------------
* CMFB reference, replica of the OTA's half circuit
* ---------------------------------------------------------------------------
* vcmc is the control voltage at which the replica holds its output at vcmo.
* The replica runs at half the OTA's half circuit, because the tail (15
* units) and the sinks (8 and 6 a side) have no smaller whole-unit ratio. The pair
* then carries 4 tail units, and 2 of its 32 devices pass the extra quarter
* unit into a second folding node held near the first, so the tail sees the
* OTA's drain voltage and the folding node the OTA's current balance.
* vcmc_return is the replica's control gate, tied to vcmc at the top level.

* tail, the OTA's tail unit, 4 x 2.1 uA
XMrep_tail     rep_tail  vbp         vdd       vdd  sky130_fd_pr__pfet_01v8_lvt W=5 L=1   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4  mult=4

* pair, the OTA's unit at gm/ID 19, 30 into the folding node
XMrep_pair     rep_fold  vcmi        rep_tail  rep_tail sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=30 mult=30

* pair, 2 of 32 devices, a quarter tail unit out of the balance
XMrep_spill    rep_spill vcmi        rep_tail  rep_tail sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2  mult=2

* Second folding node, within 20 mV of the first, so the spilled devices see
* the pair's drain voltage. Sizes only set that voltage.
* spill sink, about 0.9 uA
XMrep_spill_n  rep_spill vbn         vss       vss  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=4 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
* spill cascode, the OTA's cascode density at about 0.36 uA
XMrep_spill_c  vdd       vbnc        rep_spill vss  sky130_fd_pr__nfet_01v8     W=1   L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fold sinks, the OTA's unit, 4 x 1.85 uA
XMrep_sink     rep_fold  vbn         vss       vss  sky130_fd_pr__nfet_01v8_lvt W=3 L=4   nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4  mult=4

* CM sinks, the OTA's unit, 3 x 1.9 uA
XMrep_cmc      rep_fold  vcmc_return vss       vss  sky130_fd_pr__nfet_01v8_lvt W=3 L=4   nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3  mult=3

* fold chopper, one on switch at the OTA's current density
XMrep_chop_f   rep_ncas  vdd         rep_fold  vss  sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes, the OTA's units, 4.9 uA
XMrep_ncas     rep_out   vbnc        rep_ncas  vss  sky130_fd_pr__nfet_01v8     W=5 L=2   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3  mult=3
XMrep_pcas     rep_out   vbpc        rep_pcas  vdd  sky130_fd_pr__pfet_01v8_lvt W=5 L=2   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6  mult=6

* load chopper, one on switch at the OTA's current density
XMrep_chop_l   rep_pcas  vss         rep_load  vdd  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load, the OTA's unit
XMrep_load     rep_load  vbp         vdd       vdd  sky130_fd_pr__pfet_01v8_lvt W=5 L=2   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6  mult=6

* ---------------------------------------------------------------------------
* Replica amplifier
* ---------------------------------------------------------------------------
* A five-transistor stage drives vcmc, and the replica is its second stage.
* Its offset reaches vcmc divided by the replica's own gain, so it is small
* and unmatched. The Miller capacitor sets the crossover near 140 kHz, well
* below the pole of the CM sinks' gm over the 12 pF on vcmc. It returns to
* vcmc_return, so a loop broken between vcmc and vcmc_return leaves no
* positive loop of its own closed through the capacitor.

* tail, W 5 L 4 at vbp, 0.4 uA
XMamp_tail     amp_tail  vbp         vdd       vdd  sky130_fd_pr__pfet_01v8_lvt W=5 L=4   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pair, gm/ID 17, 0.2 uA, gm 3.5 uS
XMamp_sense    amp_mirror rep_out    amp_tail  amp_tail sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMamp_ref      vcmc      vcmo        amp_tail  amp_tail sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mirror, gm/ID 20, small for a pole above 20 MHz
XMamp_diode    amp_mirror amp_mirror vss       vss  sky130_fd_pr__nfet_01v8_lvt W=1 L=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMamp_mirror   vcmc      amp_mirror  vss       vss  sky130_fd_pr__nfet_01v8_lvt W=1 L=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller capacitor, 3.8 pF, in series with about 1/gm of the CM sinks
XCamp_miller   amp_zero  rep_out     sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=3
XRamp_zero     vcmc_return amp_zero  vss        sky130_fd_pr__res_high_po w=1.41 l=75

* ---------------------------------------------------------------------------
* Common-mode references
* ---------------------------------------------------------------------------
* One string of 16 units, about 40 uA at tt: vcmo at 8/16 and vcmi at 5/16 of
* vdd. The common-mode loops of all five integrators close through these two
* nodes, and in reset vcmi carries every integrating capacitor (about 1 nF).
* From outputs at a rail that charge pulls vcmi near ground, and the string
* must restore it within 100 us. At 10 uA it took about 150 us.
XRdiv_1     vdd     div_1   vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_2     div_1   div_2   vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_3     div_2   div_3   vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_4     div_3   div_4   vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_5     div_4   div_5   vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_6     div_5   div_6   vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_7     div_6   div_7   vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_8     div_7   vcmo    vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_9     vcmo    div_9   vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_10    div_9   div_10  vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_11    div_10  vcmi    vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_12    vcmi    div_12  vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_13    div_12  div_13  vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_14    div_13  div_14  vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_15    div_14  div_15  vss  sky130_fd_pr__res_high_po w=1.41 l=11
XRdiv_16    div_15  vss     vss  sky130_fd_pr__res_high_po w=1.41 l=11

* ---------------------------------------------------------------------------
* Decoupling
* ---------------------------------------------------------------------------
* The references carry every clock's switch charge, so each gets 40 pF.
XCvcmo      vcmo    vss     sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=32
XCvcmi      vcmi    vss     sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=32
XCvbp       vbp     vdd     sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=2
XCvbpc      vbpc    vdd     sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=2
XCvbn       vbn     vss     sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=2
XCvbnc      vbnc    vss     sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=2
XCvcmc      vcmc    vss     sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=2

.ends lpf_bias
