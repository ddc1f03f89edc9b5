* ---------------------------------------------------------------------------
* lpf_clkgen.spice   Two-phase clock, chopper divider and reset release
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------
* Every pfet is at least 0.2 long. At 0.15 the ff model leaks 20 nA per um
* at 70 C, four decades more than at 0.2.
.subckt lpf_clkgen_inv a y vdd vss wn=0.42 wp=1 l=0.15 lp=0.2
XMn y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l}  nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lpf_clkgen_inv

.subckt lpf_clkgen_nor2 a b y vdd vss wn=0.42 wp=2
XMna y    a vss  vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb y    b vss  vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpb y    b mid  vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpa mid  a vdd  vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lpf_clkgen_nor2

* ---------------------------------------------------------------------------
* Latch with asynchronous clear
* ---------------------------------------------------------------------------
* Transparent while en is high, q low while clear_n is low. Every latch pair
* below is enabled by windows that never overlap, so no race can pass one.
.subckt lpf_clkgen_latch d en en_n clear_n q vdd vss
Xpass   d      node   en   en_n  vdd vss lpf_clkgen_tg
Xkeep   q      node   en_n en    vdd vss lpf_clkgen_tg
Xclear  node   clear_n q_b       vdd vss lpf_clkgen_nand2
Xout    q_b    q                 vdd vss lpf_clkgen_inv
.ends lpf_clkgen_latch

.subckt lpf_clkgen_tg a b on on_n vdd vss
XMn a on   b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp a on_n b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.2  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lpf_clkgen_tg

.subckt lpf_clkgen_nor3 a b c y vdd vss wn=0.42 wp=3
XMna y    a vss  vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb y    b vss  vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnc y    c vss  vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpc y    c mid2 vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpa mid1 a vdd  vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lpf_clkgen_nor3

.subckt lpf_clkgen_nand2 a b y vdd vss wn=0.84 wp=1
XMna y    a mid  vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb mid  b vss  vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa y    a vdd  vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb y    b vdd  vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.2  nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lpf_clkgen_nand2

* ---------------------------------------------------------------------------
* Delay and line driver
* ---------------------------------------------------------------------------
* A long-channel inverter charges a gate load, and a plain inverter squares
* the slow edge up again. The weak pfet sets the delay of a falling input.
.subckt lpf_clkgen_delay a y vdd vss l=2 load=2
Xslow  a    slow  vdd vss lpf_clkgen_inv wn=0.42 wp=0.42 l={l} lp={l}
XMload slow vss   vss vss sky130_fd_pr__nfet_01v8 W={load} L={load} nf=1 ad={load*0.29} as={load*0.29} pd={2*(load+0.29)} ps={2*(load+0.29)}
Xsharp slow y     vdd vss lpf_clkgen_inv
.ends lpf_clkgen_delay

* out follows a, out_n one small stage later
.subckt lpf_clkgen_drv a out out_n vdd vss
Xpre_1 a     pre_1 vdd vss lpf_clkgen_inv wn=0.84 wp=2
Xpre_2 pre_1 pre_2 vdd vss lpf_clkgen_inv wn=0.84 wp=2
Xout   pre_1 out   vdd vss lpf_clkgen_inv wn=3    wp=8
Xout_n pre_2 out_n vdd vss lpf_clkgen_inv wn=3    wp=8
.ends lpf_clkgen_drv

* ---------------------------------------------------------------------------
* Clock generator
* ---------------------------------------------------------------------------
.subckt lpf_clkgen clk rst_n chop_off ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n
+ cha cha_n chb chb_n reset reset_n chop_mode vdd vss

* input buffers
Xclk_1    clk       clk_n1    vdd vss lpf_clkgen_inv
Xclk_2    clk_n1    clk_b     vdd vss lpf_clkgen_inv wn=1 wp=2.5
* rst_n passes a 30 ns low-pass before it may clear the synchronizer, so a
* nanosecond glitch on the pin cannot reset the filter for a period.
XRrst     rst_n     rst_rc    vss       sky130_fd_pr__res_high_po w=0.35 l=220
XMrst_cap rst_rc    vss       vss vss   sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrst_1    rst_rc    rst_b     vdd vss lpf_clkgen_inv
Xrst_2    rst_b     rst_buf   vdd vss lpf_clkgen_inv
Xchop_1   chop_off  chop_n1   vdd vss lpf_clkgen_inv
Xchop_2   chop_n1   chop_buf  vdd vss lpf_clkgen_inv
Xchop_3   chop_n1   chop_mode vdd vss lpf_clkgen_inv

* phase requests, each waits for the other line to fall
Xreq_1    clk_n1    wait_2    early_1  vdd vss lpf_clkgen_nor2
Xreq_2    clk_b     wait_1    early_2  vdd vss lpf_clkgen_nor2
Xwait_1a  ph1       wait_1a   vdd vss lpf_clkgen_delay l=4 load=8
Xwait_1b  wait_1a   wait_1    vdd vss lpf_clkgen_delay l=4 load=8
Xwait_2a  ph2       wait_2a   vdd vss lpf_clkgen_delay l=4 load=8
Xwait_2b  wait_2a   wait_2    vdd vss lpf_clkgen_delay l=4 load=8

* late phases rise with the early ones and fall a delay later
Xhold_1   early_1   held_1    vdd vss lpf_clkgen_delay l=3 load=5
Xhold_2   early_2   held_2    vdd vss lpf_clkgen_delay l=3 load=5
Xlate_1   early_1   held_1    late_1_n vdd vss lpf_clkgen_nor2
Xlate_2   early_2   held_2    late_2_n vdd vss lpf_clkgen_nor2
Xlate_1b  late_1_n  late_1    vdd vss lpf_clkgen_inv
Xlate_2b  late_2_n  late_2    vdd vss lpf_clkgen_inv

* phase lines
Xdrv_ph1  late_1    ph1   ph1_n   vdd vss lpf_clkgen_drv
Xdrv_ph1e early_1   ph1e  ph1e_n  vdd vss lpf_clkgen_drv
Xdrv_ph2  late_2    ph2   ph2_n   vdd vss lpf_clkgen_drv
Xdrv_ph2e early_2   ph2e  ph2e_n  vdd vss lpf_clkgen_drv

* reset release, rst_n taken while ph1 is high and passed on in the gap
* after the rising clk edge, so reset falls there. The gap window opens half
* a gap after ph2 falls and closes as ph1 rises.
Xgap      ph1       wait_2a   clk_n1  gap     vdd vss lpf_clkgen_nor3
Xgap_b    gap       gap_n     vdd vss lpf_clkgen_inv
Xsync_1   rst_buf   ph1  ph1_n  rst_buf  sync_1  vdd vss lpf_clkgen_latch
Xsync_2   sync_1    gap  gap_n  rst_buf  sync_2  vdd vss lpf_clkgen_latch
Xrun_b    sync_2    run_b  vdd vss lpf_clkgen_inv
Xdrv_rst  run_b     reset  reset_n vdd vss lpf_clkgen_drv

* The divider leaves its clear in the first ph1 after release, so the gap
* of the release edge keeps state A for one whole period.
Xsync_3   sync_2    ph1  ph1_n  rst_buf  sync_3  vdd vss lpf_clkgen_latch

* divider, master in ph2 and slave in the gap, chop_off forces state A
Xtoggle   state     chop_buf  next    vdd vss lpf_clkgen_nor2
Xmaster   next      ph2  ph2_n  sync_3   master  vdd vss lpf_clkgen_latch
Xslave    master    gap  gap_n  sync_3   state   vdd vss lpf_clkgen_latch

* Break before make, each state waits for the other to end. The lag line
* inverts between its two cells, so the weak pfet delays both edges.
Xlag_a    state     lag_a     vdd vss lpf_clkgen_delay l=2 load=3
Xlag_b    lag_a     lag_b     vdd vss lpf_clkgen_inv
Xlag_c    lag_b     lag_c     vdd vss lpf_clkgen_delay l=2 load=3
Xlag_d    lag_c     lagged    vdd vss lpf_clkgen_inv
Xstate_n  state     state_n   vdd vss lpf_clkgen_inv
Xlag_n    lagged    lagged_n  vdd vss lpf_clkgen_inv
Xstate_a  state     lagged    in_a     vdd vss lpf_clkgen_nor2
Xstate_b  state_n   lagged_n  in_b     vdd vss lpf_clkgen_nor2
Xdrv_cha  in_a      cha    cha_n  vdd vss lpf_clkgen_drv
Xdrv_chb  in_b      chb    chb_n  vdd vss lpf_clkgen_drv

.ends lpf_clkgen
