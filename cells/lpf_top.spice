* ---------------------------------------------------------------------------
* lpf_top.spice   Imari-lowpass fifth-order switched-capacitor filter
* ---------------------------------------------------------------------------
.subckt lpf_top inp inn outp outn clk rst_n chop_off ready vdd vss

* ---------------------------------------------------------------------------
* Bias and clocks
* ---------------------------------------------------------------------------
Xbias   vbp vbpc vbn vbnc vcmc vcmc vcmi vcmo vdd vss lpf_bias
Xclock  clk rst_n chop_off ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n
+       cha cha_n chb chb_n reset reset_n chop_mode ck chop vdd vss lpf_clkgen

* ---------------------------------------------------------------------------
* Control logic
* ---------------------------------------------------------------------------
* lpf_ctrl runs as its synthesized netlist in Icarus (make ctrl), bridged at
* its own pins. It takes clk and chop_off as lpf_clkgen has buffered them
* (ck and chop), because the pins' edges, 5 ns in the transistor benches,
* are beyond the cells' 1.5 ns slew limit. The input bridges switch at half
* the supply with no band between, so that a slow edge never hands the
* cells an unknown. ready is driven from the bridge and not from vdd, so
* the supply meter leaves out the logic's current, well under 1 uA at
* 128 kHz.
Actrl_in   [ck reset chop_mode chop] [ctrl_clk ctrl_reset ctrl_mode ctrl_pin] lpf_ctrl_in
Actrl      [ctrl_clk ctrl_reset ctrl_mode ctrl_pin] [ctrl_ready] lpf_ctrl_logic
Actrl_out  [ctrl_ready] [ready_drive] lpf_ctrl_out
* output resistance of a small buffer, 0.2 ns into the 1 pF load
Rready     ready_drive ready 200
.model lpf_ctrl_in    adc_bridge in_low={vdd/2} in_high={vdd/2}
.model lpf_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/lpf_ctrl.vvp"]
.model lpf_ctrl_out   dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n

* ---------------------------------------------------------------------------
* Ladder
* ---------------------------------------------------------------------------
Xint1   inp inn i2p i2n v1p v1n   vcmi vcmo vbp vbpc vbn vbnc vcmc
+       ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n cha cha_n chb chb_n reset reset_n vdd vss lpf_int1
Xint2   v1p v1n v3p v3n i2p i2n   vcmi vcmo vbp vbpc vbn vbnc vcmc
+       ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n cha cha_n chb chb_n reset reset_n vdd vss lpf_int2
Xint3   i2p i2n i4p i4n v3p v3n   vcmi vcmo vbp vbpc vbn vbnc vcmc
+       ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n cha cha_n chb chb_n reset reset_n vdd vss lpf_int3
Xint4   v3p v3n outp outn i4p i4n vcmi vcmo vbp vbpc vbn vbnc vcmc
+       ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n cha cha_n chb chb_n reset reset_n vdd vss lpf_int4
Xint5   i4p i4n outp outn         vcmi vcmo vbp vbpc vbn vbnc vcmc
+       ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n cha cha_n chb chb_n reset reset_n vdd vss lpf_int5

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
* Clock and chopper lines run the length of five arrays, about 1.2 mm at
* 0.1 fF/um; bias, reference and ladder nets about 0.6 mm.
Cwire_ph1      ph1     vss  120f
Cwire_ph1_n    ph1_n   vss  120f
Cwire_ph1e     ph1e    vss  120f
Cwire_ph1e_n   ph1e_n  vss  120f
Cwire_ph2      ph2     vss  120f
Cwire_ph2_n    ph2_n   vss  120f
Cwire_ph2e     ph2e    vss  120f
Cwire_ph2e_n   ph2e_n  vss  120f
Cwire_cha      cha     vss  120f
Cwire_cha_n    cha_n   vss  120f
Cwire_chb      chb     vss  120f
Cwire_chb_n    chb_n   vss  120f
Cwire_reset    reset   vss  120f
Cwire_reset_n  reset_n vss  120f
Cwire_ck       ck      vss  30f
Cwire_chop     chop    vss  30f
Cwire_vbp      vbp     vss  60f
Cwire_vbpc     vbpc    vss  60f
Cwire_vbn      vbn     vss  60f
Cwire_vbnc     vbnc    vss  60f
Cwire_vcmc     vcmc    vss  60f
Cwire_vcmi     vcmi    vss  60f
Cwire_vcmo     vcmo    vss  60f
Cwire_v1p      v1p     vss  60f
Cwire_v1n      v1n     vss  60f
Cwire_i2p      i2p     vss  60f
Cwire_i2n      i2n     vss  60f
Cwire_v3p      v3p     vss  60f
Cwire_v3n      v3n     vss  60f
Cwire_i4p      i4p     vss  60f
Cwire_i4n      i4n     vss  60f

.ends lpf_top
