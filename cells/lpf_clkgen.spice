* ---------------------------------------------------------------------------
* lpf_clkgen.spice   Two-phase clock, chopper divider and reset release
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------
* Every pfet is at least 0.2 long. At 0.15 the ff model leaks 20 nA per um
* at 70 C, four decades more than at 0.2. Drains and sources get 0.29 um of
* diffusion each.
.subckt lpf_clkgen_inv a y vdd vss wn=0.42 wp=1 nlength=0.15 plength=0.2
XMn y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={nlength} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={plength} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lpf_clkgen_inv

.subckt lpf_clkgen_nand2 a b y vdd vss wn=0.84 wp=1
XMna y   a mid vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa y   a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb y   b vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lpf_clkgen_nand2

.subckt lpf_clkgen_nor2 a b y vdd vss wn=0.42 wp=2
XMna y   a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb y   b vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpb y   b mid vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lpf_clkgen_nor2

.subckt lpf_clkgen_nor3 a b c y vdd vss wn=0.42 wp=3
XMna y    a vss  vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb y    b vss  vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnc y    c vss  vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpc y    c mid2 vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpa mid1 a vdd  vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lpf_clkgen_nor3

* 1 um, so that a write settles the latch's 200 fF node in about a nanosecond
.subckt lpf_clkgen_tg a b on on_n vdd vss
XMn a on   b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp a on_n b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.2  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lpf_clkgen_tg

* ---------------------------------------------------------------------------
* RC delay
* ---------------------------------------------------------------------------
* A poly resistor into a MIM capacitor, squared up by the next inverter. The
* delay is set by passive parts, so it needs no long-channel device, and it
* tracks the resistor and capacitor corners (0.73 to 1.3 of typical).
.subckt lpf_clkgen_rc a y vss l=50 side=7
XR a y vss sky130_fd_pr__res_high_po w=0.35 l={l}
XC y vss sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
.ends lpf_clkgen_rc

* ---------------------------------------------------------------------------
* Latch and flip-flop
* ---------------------------------------------------------------------------
* Transparent while en is high, q low while clear_n is low. The bit is held
* on a 200 fF MIM node that the keeper reaches only through 0.5 MOhm, so the
* node moves at most 9 mV/ns. A simulator step that restarts its Newton
* iteration from a failed attempt (about 4 ns at a source breakpoint) cannot
* land on the flipped state, which a latch with a switch keeper could.
.subckt lpf_clkgen_latch d q q_n en en_n clear_n clear vdd vss wn=0.84 wp=1 wout=0.42
Xpass  d    node en   en_n vdd vss lpf_clkgen_tg
XMclr  node clear vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRkeep q    node vss sky130_fd_pr__res_high_po w=0.35 l=540
XChold node vss  sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xstore node clear_n q_n    vdd vss lpf_clkgen_nand2 wn={wn} wp={wp}
Xout   q_n  q              vdd vss lpf_clkgen_inv wn={wout} wp={2.5*wout}
.ends lpf_clkgen_latch

* Master open while m is high, slave while s is high. The clocks come from
* the generator's taps, so the two are never open together. The master's q
* is driven like the slave's, because the slave's node shares its charge
* with it when the slave opens.
.subckt lpf_clkgen_flop d q q_n m m_n s s_n clear_n clear vdd vss wn=0.84 wp=1 wout=0.42
Xmaster d      master master_n m m_n clear_n clear vdd vss lpf_clkgen_latch wout={wout}
Xslave  master q      q_n      s s_n clear_n clear vdd vss lpf_clkgen_latch wn={wn} wp={wp} wout={wout}
.ends lpf_clkgen_flop

* ---------------------------------------------------------------------------
* Clock generator
* ---------------------------------------------------------------------------
.subckt lpf_clkgen clk rst_n chop_off ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n
+ cha cha_n chb chb_n reset reset_n chop_mode ck chop vdd vss

* Each gate that switches on its own costs the simulator a burst of short
* steps. Every gate below therefore takes its inputs from one of three
* events of each clk edge (ck, late and turn), so that it switches
* together with the others of that event.

* inputs
* clk passes a 5 ns RC, so that no gate switches in the simulator's long
* first step after a clock edge, which can reach 2.8 ns and then leaves a
* whole edge between two time points. rst_n and chop_off pass RC low-passes
* (30 ns and 5 ns), so a nanosecond glitch on either pin can neither reset
* the filter nor move the chopper.
* 50 kOhm, 100 fF
Xclk_rc   clk       clk_slow   vss      lpf_clkgen_rc l=54  side=7
Xclk_b    clk_slow  ck_b       vdd vss  lpf_clkgen_inv wn=1 wp=2.5
* drives only lpf_ctrl's clk input and its wire, about 40 fF, in 1 ns
Xclk      ck_b      ck         vdd vss  lpf_clkgen_inv wn=1 wp=2.5
* drives the early lines and the master, beside ck
Xclk_i    ck_b      ck_i       vdd vss  lpf_clkgen_inv wn=1 wp=2.5
* 150 kOhm, 200 fF
Xrst_rc   rst_n     rst_slow   vss      lpf_clkgen_rc l=160 side=10
Xrst_b    rst_slow  clear      vdd vss  lpf_clkgen_inv
Xrst      clear     clear_n    vdd vss  lpf_clkgen_inv wn=0.84 wp=2
* 50 kOhm, 100 fF
Xchop_rc  chop_off  chop_slow  vss      lpf_clkgen_rc l=54  side=7
Xchop_b   chop_slow chop_b     vdd vss  lpf_clkgen_inv
* also drives lpf_ctrl's chop_off input and its wire, about 40 fF, in 1 ns
Xchop     chop_b    chop       vdd vss  lpf_clkgen_inv wn=1.68 wp=4

* taps, ck delayed for the late phases and again for the other phase's turn
* The tap inverters drive four line gates each (about 150 fF).
* 60 kOhm, 100 fF, early advance 5.0 ns at ff_hot
Xlate_rc  ck_b      late_slow  vss      lpf_clkgen_rc l=64  side=7
Xlate     late_slow late       vdd vss  lpf_clkgen_inv wn=1 wp=2.5
Xlate_b   late      late_b     vdd vss  lpf_clkgen_inv wn=1 wp=2.5
* 90 kOhm, 200 fF, gap 12.5 ns at ff_hot
Xturn_rc  late_b    turn_slow  vss      lpf_clkgen_rc l=95  side=10
Xturn     turn_slow turn       vdd vss  lpf_clkgen_inv wn=1 wp=2.5
Xturn_b   turn      turn_b     vdd vss  lpf_clkgen_inv wn=1 wp=2.5

* phase lines, each a gate of its own sized for about 3 ns edges on 1.6 pF
Xph1      late_b turn_b ph1    vdd vss lpf_clkgen_nor2  wn=3 wp=16
Xph1_n    late   turn   ph1_n  vdd vss lpf_clkgen_nand2 wn=6 wp=8
Xph2      late   turn   ph2    vdd vss lpf_clkgen_nor2  wn=3 wp=16
Xph2_n    late_b turn_b ph2_n  vdd vss lpf_clkgen_nand2 wn=6 wp=8
Xph1e     ck_b   turn_b ph1e   vdd vss lpf_clkgen_nor2  wn=3 wp=16
Xph1e_n   ck_i   turn   ph1e_n vdd vss lpf_clkgen_nand2 wn=6 wp=8
Xph2e     ck_i   turn   ph2e   vdd vss lpf_clkgen_nor2  wn=3 wp=16
Xph2e_n   ck_b   turn_b ph2e_n vdd vss lpf_clkgen_nand2 wn=6 wp=8

* flip-flop clocks, minimum gates
* The master closes as clk rises and opens after late falls, so the early
* advance keeps it apart from the slave. The slave opens only once ph2 has
* fallen, so the divider and the reset change while both phases are low.
Xmaster   ck_i   late   master   vdd vss lpf_clkgen_nor2
Xmaster_n ck_b   late_b master_n vdd vss lpf_clkgen_nand2
Xslave    ck_b   ph2    slave    vdd vss lpf_clkgen_nor2
Xslave_n  ck_i   ph2_n  slave_n  vdd vss lpf_clkgen_nand2

* reset release, rst_n taken at the end of ph1 and passed on as ph2 falls
Xsample   clear_n sample sample_n ph1 ph1_n clear_n clear vdd vss lpf_clkgen_latch
Xrun      sample  run    run_n    master master_n slave slave_n clear_n clear vdd vss lpf_clkgen_flop
* 3 ns edges on 1.1 pF
Xreset    run     reset           vdd vss lpf_clkgen_inv wn=3 wp=8
Xreset_n  run_n   reset_n         vdd vss lpf_clkgen_inv wn=3 wp=8

* Divider and chopper mode sample chop_off in the same master. The divider
* stays in state A while chop_off is high and in the period of release.
Xnext     state  chop   run_n next vdd vss lpf_clkgen_nor3
* outputs drive the four chopper gates
Xdivider  next   state  state_n   master master_n slave slave_n clear_n clear vdd vss lpf_clkgen_flop
+         wn=1.68 wp=2 wout=1
Xmode     chop   chop_mode mode_n master master_n slave slave_n clear_n clear vdd vss lpf_clkgen_flop

* chopper lines, break before make
* A state's lines turn on only after the other state's lines have turned
* off, so the make follows the break with no delay element of its own.
* The sensing inverters switch through a 1 um long device, which sets the
* break (1.8 ns at ff_hot).
Xa_on     cha_n   a_on         vdd vss  lpf_clkgen_inv wn=0.42 wp=2 nlength=1
Xa_off    cha     a_off        vdd vss  lpf_clkgen_inv wn=1 wp=0.42 plength=1
Xb_on     chb_n   b_on         vdd vss  lpf_clkgen_inv wn=0.42 wp=2 nlength=1
Xb_off    chb     b_off        vdd vss  lpf_clkgen_inv wn=1 wp=0.42 plength=1
Xcha      state   b_on   cha    vdd vss lpf_clkgen_nor2  wn=3 wp=16
Xcha_n    state_n b_off  cha_n  vdd vss lpf_clkgen_nand2 wn=6 wp=8
Xchb      state_n a_on   chb    vdd vss lpf_clkgen_nor2  wn=3 wp=16
Xchb_n    state   a_off  chb_n  vdd vss lpf_clkgen_nand2 wn=6 wp=8

.ends lpf_clkgen
