* ---------------------------------------------------------------------------
* lpf_top_ideal.spice   Filter with ideal clock sources, rate reference
* ---------------------------------------------------------------------------
* Edge delays after the clk crossing (2.5 ns into its ramp), clock bench at tt
.param cross     = 2.5n
.param ramp      = 3n
.param ph1_rise  = 34.3n
.param ph1_fall  = 14.1n
.param ph1e_fall = 8.4n
.param ph2_rise  = 30.4n
.param ph2_fall  = 13.7n
.param ph2e_fall = 6.9n
.param cha_off   = 16.9n
.param chb_on    = 19.3n
.param chb_off   = 16.3n
.param cha_on    = 19.2n
.param rel_at    = 17.6n

.subckt lpf_top inp inn outp outn clk rst_n chop_off ready vdd vss

* ---------------------------------------------------------------------------
* Bias and ideal clocks
* ---------------------------------------------------------------------------
Xbias   vbp vbpc vbn vbnc vcmc vcmc vcmi vcmo vdd vss lpf_bias
* Ideal pulse sources in place of lpf_clkgen, for the rate comparison only.
* Each edge sits at its delay after the clk crossing, as the clock bench
* measured it at tt, with 3 ns linear ramps.
Vph1     ph1     vss PULSE(0 {vdd} {period/2+cross+ph1_rise-ramp/2} {ramp} {ramp} {period/2+ph1_fall-ph1_rise-ramp} {period})
Vph1_n   ph1_n   vss PULSE({vdd} 0 {period/2+cross+ph1_rise-ramp/2} {ramp} {ramp} {period/2+ph1_fall-ph1_rise-ramp} {period})
Vph1e    ph1e    vss PULSE(0 {vdd} {period/2+cross+ph1_rise-ramp/2} {ramp} {ramp} {period/2+ph1e_fall-ph1_rise-ramp} {period})
Vph1e_n  ph1e_n  vss PULSE({vdd} 0 {period/2+cross+ph1_rise-ramp/2} {ramp} {ramp} {period/2+ph1e_fall-ph1_rise-ramp} {period})
Vph2     ph2     vss PULSE(0 {vdd} {period+cross+ph2_rise-ramp/2} {ramp} {ramp} {period/2+ph2_fall-ph2_rise-ramp} {period})
Vph2_n   ph2_n   vss PULSE({vdd} 0 {period+cross+ph2_rise-ramp/2} {ramp} {ramp} {period/2+ph2_fall-ph2_rise-ramp} {period})
Vph2e    ph2e    vss PULSE(0 {vdd} {period+cross+ph2_rise-ramp/2} {ramp} {ramp} {period/2+ph2e_fall-ph2_rise-ramp} {period})
Vph2e_n  ph2e_n  vss PULSE({vdd} 0 {period+cross+ph2_rise-ramp/2} {ramp} {ramp} {period/2+ph2e_fall-ph2_rise-ramp} {period})
Vcha     cha     vss PULSE({vdd} 0 {release+period+cross+cha_off-ramp/2} {ramp} {ramp} {period+cha_on-cha_off-ramp} {2*period})
Vcha_n   cha_n   vss PULSE(0 {vdd} {release+period+cross+cha_off-ramp/2} {ramp} {ramp} {period+cha_on-cha_off-ramp} {2*period})
Vchb     chb     vss PULSE(0 {vdd} {release+period+cross+chb_on-ramp/2} {ramp} {ramp} {period+chb_off-chb_on-ramp} {2*period})
Vchb_n   chb_n   vss PULSE({vdd} 0 {release+period+cross+chb_on-ramp/2} {ramp} {ramp} {period+chb_off-chb_on-ramp} {2*period})
Vreset   reset   vss PWL(0 {vdd} {release+cross+rel_at-ramp/2} {vdd} {release+cross+rel_at+ramp/2} 0)
Vreset_n reset_n vss PWL(0 0 {release+cross+rel_at-ramp/2} 0 {release+cross+rel_at+ramp/2} {vdd})

* ---------------------------------------------------------------------------
* Control logic
* ---------------------------------------------------------------------------
* As in lpf_top, but with clk and chop_off taken at the pins and the
* chopper mode held low, because no lpf_clkgen is here to buffer and latch them
Vchop_mode chop_mode  vss 0
Actrl_in   [clk reset chop_mode chop_off] [ctrl_clk ctrl_reset ctrl_mode ctrl_pin] lpf_ctrl_in
Actrl      [ctrl_clk ctrl_reset ctrl_mode ctrl_pin] [ctrl_ready] lpf_ctrl_logic
Actrl_out  [ctrl_ready] [ready_drive] lpf_ctrl_out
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
