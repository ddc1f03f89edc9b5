lpf_clkgen clock bench
* ---------------------------------------------------------------------------
* clock.sp   Phase, chopper and reset timing of lpf_clkgen
* ---------------------------------------------------------------------------
* Step control is that of the whole-filter runs (gear, reltol 5e-4, KLU, a
* step of period/16 and no smaller limit). A bench with a 20 ns step limit
* hid the latch flips that those runs showed.
.options method=gear reltol=5e-4 klu
.param period  = 7.8125u
.param duty    = 0.5
.param periods = 320

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vmain    vdd_main    0 {vdd}
vfreeze  vdd_freeze  0 {vdd}
vss      vss         0 0

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* 128 kHz, 5 ns edges, first rising edge at 1 us
vclk     clk_source  0 pulse(0 {vdd} 1u 5n 5n {period*duty-5n} {period})
rclk     clk_source  clk 1k

* Released at 2.5 us, in the first clock high, so the release edge is the
* second rising edge (8.8125 us).
vrst     rst_source  0 pwl(0 0 2.5u 0 2.505u {vdd})
rrst     rst_source  rst_n 1k
rchop    vss         chop_off 1k

* Second generator: chop_off asserted in state B (period 2 after release)
* and released 4.5 periods later, asserted again in state A (period 40) and
* released 6.5 periods later, then rst_n asserted for 3 periods from 150.
vfchop   freeze_chop_source  0 pwl(0 0
+        {2.3*period+1u} 0 {2.3*period+1u+5n} {vdd}
+        {6.8*period+1u} {vdd} {6.8*period+1u+5n} 0
+        {40.6*period+1u} 0 {40.6*period+1u+5n} {vdd}
+        {47.1*period+1u} {vdd} {47.1*period+1u+5n} 0)
rfchop   freeze_chop_source  freeze_chop_off 1k
vfrst    freeze_rst_source   0 pwl(0 0 2.5u 0 2.505u {vdd}
+        {150.2*period+1u} {vdd} {150.2*period+1u+5n} 0
+        {153.2*period+1u} 0 {153.2*period+1u+5n} {vdd})
rfrst    freeze_rst_source   freeze_rst_n 1k

* ---------------------------------------------------------------------------
* Generators
* ---------------------------------------------------------------------------
xmain   clk rst_n chop_off
+       ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n
+       cha cha_n chb chb_n reset reset_n chop_mode ck chop vdd_main vss lpf_clkgen

xfreeze clk freeze_rst_n freeze_chop_off
+       freeze_ph1 freeze_ph1_n freeze_ph1e freeze_ph1e_n
+       freeze_ph2 freeze_ph2_n freeze_ph2e freeze_ph2e_n
+       freeze_cha freeze_cha_n freeze_chb freeze_chb_n
+       freeze_reset freeze_reset_n freeze_chop_mode freeze_ck freeze_chop vdd_freeze vss lpf_clkgen

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* phases, about 60 switch gates and wiring
cph1      ph1      0 1.5p
cph1_n    ph1_n    0 1.5p
cph1e     ph1e     0 1.5p
cph1e_n   ph1e_n   0 1.5p
cph2      ph2      0 1.5p
cph2_n    ph2_n    0 1.5p
cph2e     ph2e     0 1.5p
cph2e_n   ph2e_n   0 1.5p

* chopper and reset lines
ccha      cha      0 1p
ccha_n    cha_n    0 1p
cchb      chb      0 1p
cchb_n    chb_n    0 1p
creset    reset    0 1p
creset_n  reset_n  0 1p

* lpf_ctrl's inputs and 0.3 mm of wire
cck       ck       0 40f
cchop     chop     0 40f

* second generator, same loads
cfph1     freeze_ph1      0 1.5p
cfph1_n   freeze_ph1_n    0 1.5p
cfph1e    freeze_ph1e     0 1.5p
cfph1e_n  freeze_ph1e_n   0 1.5p
cfph2     freeze_ph2      0 1.5p
cfph2_n   freeze_ph2_n    0 1.5p
cfph2e    freeze_ph2e     0 1.5p
cfph2e_n  freeze_ph2e_n   0 1.5p
cfcha     freeze_cha      0 1p
cfcha_n   freeze_cha_n    0 1p
cfchb     freeze_chb      0 1p
cfchb_n   freeze_chb_n    0 1p
cfreset   freeze_reset    0 1p
cfreset_n freeze_reset_n  0 1p
cfck      freeze_ck       0 40f
cfchop    freeze_chop     0 40f

.save v(clk) v(rst_n) i(vmain)
+     v(ph1) v(ph1_n) v(ph1e) v(ph1e_n) v(ph2) v(ph2_n) v(ph2e) v(ph2e_n)
+     v(cha) v(cha_n) v(chb) v(chb_n) v(reset) v(reset_n) v(chop_mode)
+     v(freeze_rst_n) v(freeze_chop_off) v(freeze_ph1) v(freeze_ph2)
+     v(freeze_cha) v(freeze_cha_n) v(freeze_chb) v(freeze_chb_n)
+     v(freeze_reset) v(freeze_chop_mode) v(ck) v(freeze_chop)
.tran {period/16} {1u+periods*period}

.control
run
rusage totiter traniter tranpoints trancuts
set filetype=ascii
write clock.raw v(clk) v(rst_n) i(vmain)
+     v(ph1) v(ph1_n) v(ph1e) v(ph1e_n) v(ph2) v(ph2_n) v(ph2e) v(ph2e_n)
+     v(cha) v(cha_n) v(chb) v(chb_n) v(reset) v(reset_n) v(chop_mode)
+     v(freeze_rst_n) v(freeze_chop_off) v(freeze_ph1) v(freeze_ph2)
+     v(freeze_cha) v(freeze_cha_n) v(freeze_chb) v(freeze_chb_n)
+     v(freeze_reset) v(freeze_chop_mode) v(ck) v(freeze_chop)
.endc
.end
