lpf_clkgen clock bench
* ---------------------------------------------------------------------------
* clock.sp   Phase, chopper and reset timing of lpf_clkgen
* ---------------------------------------------------------------------------
.param vdd=1.8
.param period=7.8125u
.param duty=0.5

* ---------------------------------------------------------------------------
* Supplies and stimulus
* ---------------------------------------------------------------------------
vdd      vdd         0 {vdd}
vss      vss         0 0
vmain    vdd_main    0 {vdd}
vfreeze  vdd_freeze  0 {vdd}

* 128 kHz, 5 ns edges, first rising edge at 1 us
vclk     clk_source  0 pulse(0 {vdd} 1u 5n 5n {period*duty-5n} {period})
rclk     clk_source  clk 1k

* release at 2.5 us, between clk edges
vrst     rst_source  0 pwl(0 0 2.5u 0 2.505u {vdd})
rrst     rst_source  rst_n 1k

* chop_off asserted at 18 us in state B, released at 50 us, reset again at 60 us
vchop    chop_source        0 pwl(0 0 18u 0 18.005u {vdd} 50u {vdd} 50.005u 0)
rchop    chop_source        freeze_chop_off 1k
vfrst    freeze_rst_source  0 pwl(0 0 2.5u 0 2.505u {vdd} 60u {vdd} 60.005u 0)
rfrst    freeze_rst_source  freeze_rst_n 1k

* ---------------------------------------------------------------------------
* Generators
* ---------------------------------------------------------------------------
xmain   clk rst_n vss
+       ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n
+       cha cha_n chb chb_n reset reset_n chop_mode vdd_main vss lpf_clkgen

xfreeze clk freeze_rst_n freeze_chop_off
+       freeze_ph1 freeze_ph1_n freeze_ph1e freeze_ph1e_n
+       freeze_ph2 freeze_ph2_n freeze_ph2e freeze_ph2e_n
+       freeze_cha freeze_cha_n freeze_chb freeze_chb_n
+       freeze_reset freeze_reset_n freeze_chop_mode vdd_freeze vss lpf_clkgen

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

.control
save vdd clk rst_n i(vmain)
save ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n cha cha_n chb chb_n reset reset_n
save freeze_rst_n freeze_reset freeze_cha freeze_cha_n freeze_chb freeze_chb_n
* Keep reltol at 1e-4. At 1e-3 single steps of 2 to 4 ns span whole phase
* edges, and trapezoidal ringing in such a step can flip a divider latch.
option reltol=1e-4
tran 1n 62u 0 20n

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* A failed meas keeps the value it had, so each one starts from a sentinel
* and any sentinel left over withholds the figures that it feeds.
let vth      = v(vdd)[0] / 2
let sentinel = -1e30
let last     = length(time) - 1
let before   = length(time) - 2
let dt       = time[1,$&last] - time[0,$&before]

* non-overlap gaps, late phase falling to either phase of the other side rising
let phase_failed = 0
let gap_min = 1
let gap_max = -1
let k = 1
while k le 8
  foreach rising ph2 ph2e
    let gap = sentinel
    meas tran gap trig v(ph1) val=$&vth fall=$&k targ v($rising) val=$&vth rise=$&k >> meas.log
    let phase_failed = phase_failed + (gap eq sentinel)
    let gap_min = gap_min + (gap - gap_min) * (gap lt gap_min)
    let gap_max = gap_max + (gap - gap_max) * (gap gt gap_max)
  end
  foreach rising ph1 ph1e
    let gap = sentinel
    meas tran gap trig v(ph2) val=$&vth fall=$&k targ v($rising) val=$&vth rise=$&k >> meas.log
    let phase_failed = phase_failed + (gap eq sentinel)
    let gap_min = gap_min + (gap - gap_min) * (gap lt gap_min)
    let gap_max = gap_max + (gap - gap_max) * (gap gt gap_max)
  end
  let k = k + 1
end

* early phases, fall advance and rise skew
let early_min = 1
let early_rise = 0
let k = 1
while k le 8
  let advance = sentinel
  meas tran advance trig v(ph1e) val=$&vth fall=$&k targ v(ph1) val=$&vth fall=$&k >> meas.log
  let phase_failed = phase_failed + (advance eq sentinel)
  let early_min = early_min + (advance - early_min) * (advance lt early_min)
  let advance = sentinel
  meas tran advance trig v(ph2e) val=$&vth fall=$&k targ v(ph2) val=$&vth fall=$&k >> meas.log
  let phase_failed = phase_failed + (advance eq sentinel)
  let early_min = early_min + (advance - early_min) * (advance lt early_min)
  let skew = sentinel
  meas tran skew trig v(ph1e) val=$&vth rise=$&k targ v(ph1) val=$&vth rise=$&k >> meas.log
  let phase_failed = phase_failed + (skew eq sentinel)
  let early_rise = early_rise + (abs(skew) - early_rise) * (abs(skew) gt early_rise)
  let skew = sentinel
  meas tran skew trig v(ph2e) val=$&vth rise=$&k targ v(ph2) val=$&vth rise=$&k >> meas.log
  let phase_failed = phase_failed + (skew eq sentinel)
  let early_rise = early_rise + (abs(skew) - early_rise) * (abs(skew) gt early_rise)
  let k = k + 1
end

* complement skew, each line against its _n line
let skew_max = 0
let k = 1
while k le 8
  set first = fall
  set second = rise
  repeat 2
    let skew = sentinel
    meas tran skew trig v(ph1) val=$&vth $first=$&k targ v(ph1_n) val=$&vth $second=$&k >> meas.log
    let phase_failed = phase_failed + (skew eq sentinel)
    let skew_max = skew_max + (abs(skew) - skew_max) * (abs(skew) gt skew_max)
    let skew = sentinel
    meas tran skew trig v(ph1e) val=$&vth $first=$&k targ v(ph1e_n) val=$&vth $second=$&k >> meas.log
    let phase_failed = phase_failed + (skew eq sentinel)
    let skew_max = skew_max + (abs(skew) - skew_max) * (abs(skew) gt skew_max)
    let skew = sentinel
    meas tran skew trig v(ph2) val=$&vth $first=$&k targ v(ph2_n) val=$&vth $second=$&k >> meas.log
    let phase_failed = phase_failed + (skew eq sentinel)
    let skew_max = skew_max + (abs(skew) - skew_max) * (abs(skew) gt skew_max)
    let skew = sentinel
    meas tran skew trig v(ph2e) val=$&vth $first=$&k targ v(ph2e_n) val=$&vth $second=$&k >> meas.log
    let phase_failed = phase_failed + (skew eq sentinel)
    let skew_max = skew_max + (abs(skew) - skew_max) * (abs(skew) gt skew_max)
    set swap = $first
    set first = $second
    set second = $swap
  end
  let k = k + 1
end

* 10 to 90 % transition times of the loaded lines
let ten    = v(vdd)[0] * 0.1
let ninety = v(vdd)[0] * 0.9
let edge_max = 0
foreach line ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n cha cha_n chb chb_n
  let transition = sentinel
  meas tran transition trig v($line) val=$&ten rise=2 targ v($line) val=$&ninety rise=2 >> meas.log
  let phase_failed = phase_failed + (transition eq sentinel)
  let edge_max = edge_max + (transition - edge_max) * (transition gt edge_max)
  let transition = sentinel
  meas tran transition trig v($line) val=$&ninety fall=2 targ v($line) val=$&ten fall=2 >> meas.log
  let phase_failed = phase_failed + (transition eq sentinel)
  let edge_max = edge_max + (transition - edge_max) * (transition gt edge_max)
end

* chopper overlap, each turn-on against each turn-off of the other state,
* positive when both states conduct
let chop_failed = 0
let overlap = -1
let k = 1
while k le 3
  let edge_overlap = sentinel
  meas tran edge_overlap trig v(chb) val=$&vth rise=$&k targ v(cha) val=$&vth fall=$&k >> meas.log
  let chop_failed = chop_failed + (edge_overlap eq sentinel)
  let overlap = overlap + (edge_overlap - overlap) * (edge_overlap gt overlap)
  let edge_overlap = sentinel
  meas tran edge_overlap trig v(chb) val=$&vth rise=$&k targ v(cha_n) val=$&vth rise=$&k >> meas.log
  let chop_failed = chop_failed + (edge_overlap eq sentinel)
  let overlap = overlap + (edge_overlap - overlap) * (edge_overlap gt overlap)
  let edge_overlap = sentinel
  meas tran edge_overlap trig v(chb_n) val=$&vth fall=$&k targ v(cha) val=$&vth fall=$&k >> meas.log
  let chop_failed = chop_failed + (edge_overlap eq sentinel)
  let overlap = overlap + (edge_overlap - overlap) * (edge_overlap gt overlap)
  let edge_overlap = sentinel
  meas tran edge_overlap trig v(chb_n) val=$&vth fall=$&k targ v(cha_n) val=$&vth rise=$&k >> meas.log
  let chop_failed = chop_failed + (edge_overlap eq sentinel)
  let overlap = overlap + (edge_overlap - overlap) * (edge_overlap gt overlap)
  let edge_overlap = sentinel
  meas tran edge_overlap trig v(cha) val=$&vth rise=$&k targ v(chb) val=$&vth fall=$&k >> meas.log
  let chop_failed = chop_failed + (edge_overlap eq sentinel)
  let overlap = overlap + (edge_overlap - overlap) * (edge_overlap gt overlap)
  let edge_overlap = sentinel
  meas tran edge_overlap trig v(cha) val=$&vth rise=$&k targ v(chb_n) val=$&vth rise=$&k >> meas.log
  let chop_failed = chop_failed + (edge_overlap eq sentinel)
  let overlap = overlap + (edge_overlap - overlap) * (edge_overlap gt overlap)
  let edge_overlap = sentinel
  meas tran edge_overlap trig v(cha_n) val=$&vth fall=$&k targ v(chb) val=$&vth fall=$&k >> meas.log
  let chop_failed = chop_failed + (edge_overlap eq sentinel)
  let overlap = overlap + (edge_overlap - overlap) * (edge_overlap gt overlap)
  let edge_overlap = sentinel
  meas tran edge_overlap trig v(cha_n) val=$&vth fall=$&k targ v(chb_n) val=$&vth rise=$&k >> meas.log
  let chop_failed = chop_failed + (edge_overlap eq sentinel)
  let overlap = overlap + (edge_overlap - overlap) * (edge_overlap gt overlap)
  let k = k + 1
end

* A glitch away from the regular edges shows only as time with both on.
let a_on        = 1 - (v(cha) le vth) * (v(cha_n) ge vth)
let b_on        = 1 - (v(chb) le vth) * (v(chb_n) ge vth)
let freeze_a_on = 1 - (v(freeze_cha) le vth) * (v(freeze_cha_n) ge vth)
let freeze_b_on = 1 - (v(freeze_chb) le vth) * (v(freeze_chb_n) ge vth)
let both        = a_on * b_on + freeze_a_on * freeze_b_on
let both_time   = mean(both[1,$&last] * dt) * length(dt)
let overlap     = overlap + (both_time - overlap) * (both_time gt 0) * (both_time gt overlap)

* chopper edges inside the phase gaps, six per line from the third clk edge
let chop_in_gap = 1
let chop_margin = 1
foreach line cha chb cha_n chb_n
  let above = v($line) gt vth
  let flips = mean(abs(above[1,$&last] - above[0,$&before])) * length(dt)
  let chop_in_gap = chop_in_gap * (flips eq 6)
  let k = 1
  while k le 6
    let edge = sentinel
    let level1 = sentinel
    let level2 = sentinel
    let gap_open = sentinel
    let gap_close = sentinel
    let clock_edge = k + 2
    meas tran edge when v($line)=$&vth cross=$&k >> meas.log
    meas tran level1 find v(ph1) at=$&edge >> meas.log
    meas tran level2 find v(ph2) at=$&edge >> meas.log
    meas tran gap_open when v(ph2)=$&vth fall=$&clock_edge >> meas.log
    meas tran gap_close when v(ph1)=$&vth rise=$&clock_edge >> meas.log
    let chop_failed = chop_failed + (edge eq sentinel) + (level1 eq sentinel) + (level2 eq sentinel)
    let chop_failed = chop_failed + (gap_open eq sentinel) + (gap_close eq sentinel)
    let chop_in_gap = chop_in_gap * (level1 lt vth) * (level2 lt vth)
    let margin = edge - gap_open
    let margin = margin + (gap_close - edge - margin) * ((gap_close - edge) lt margin)
    let chop_margin = chop_margin + (margin - chop_margin) * (margin lt chop_margin)
    let k = k + 1
  end
end

* chopper period and first state after release
let first_edge = sentinel
let second_edge = sentinel
let release_edge = sentinel
let first_fall = sentinel
meas tran first_edge when v(cha)=$&vth rise=1 >> meas.log
meas tran second_edge when v(cha)=$&vth rise=2 >> meas.log
meas tran release_edge when v(clk)=$&vth rise=2 >> meas.log
meas tran first_fall when v(cha)=$&vth fall=1 >> meas.log
let chop_failed = chop_failed + (first_edge eq sentinel) + (second_edge eq sentinel)
let chop_failed = chop_failed + (release_edge eq sentinel) + (first_fall eq sentinel)

* reset release and assertion
let reset_failed = 0
let release = sentinel
let assertion = sentinel
meas tran release trig v(clk) val=$&vth rise=2 targ v(reset) val=$&vth fall=1 >> meas.log
meas tran assertion trig v(freeze_rst_n) val=$&vth fall=1 targ v(freeze_reset) val=$&vth rise=1 >> meas.log
let reset_failed = (release eq sentinel) + (assertion eq sentinel)

* chopper freeze, asserted during state B
let window = (time ge 25u) * (time le 50u)
let cha_low  = vecmin(v(freeze_cha) * window + 2 * v(vdd) * (1 - window))
let chb_high = vecmax(v(freeze_chb) * window)
let cha_n_high = vecmax(v(freeze_cha_n) * window)
let chb_n_low  = vecmin(v(freeze_chb_n) * window + 2 * v(vdd) * (1 - window))
let frozen = (cha_low gt vth) * (chb_high lt vth) * (cha_n_high lt vth) * (chb_n_low gt vth)

* toggling again after chop_off falls, state B from 55.7 us
let window = (time ge 56.5u) * (time le 59.9u)
let cha_high = vecmax(v(freeze_cha) * window)
let chb_low  = vecmin(v(freeze_chb) * window + 2 * v(vdd) * (1 - window))
let resumed  = (cha_high lt vth) * (chb_low gt vth)

* supply current over four clock periods after release
let start = sentinel
let stop = sentinel
let current = sentinel
meas tran start when v(clk)=$&vth rise=3 >> meas.log
meas tran stop when v(clk)=$&vth rise=7 >> meas.log
meas tran current avg i(vmain) from=$&start to=$&stop >> meas.log
let current_failed = (start eq sentinel) + (stop eq sentinel) + (current eq sentinel)

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
if phase_failed eq 0
  let gap_min_ns    = gap_min * 1e9
  let gap_max_ns    = gap_max * 1e9
  let early_min_ns  = early_min * 1e9
  let early_rise_ns = early_rise * 1e9
  let skew_max_ns   = skew_max * 1e9
  let edge_max_ns   = edge_max * 1e9
  print gap_min_ns gap_max_ns early_min_ns early_rise_ns skew_max_ns edge_max_ns
else
  echo "phase measurements failed"
end
if chop_failed eq 0
  let chop_overlap_ns = overlap * 1e9
  let chop_period_us  = (second_edge - first_edge) * 1e6
  let chop_margin_ns  = chop_margin * 1e9
  let first_state_us  = (first_fall - release_edge) * 1e6
  print chop_overlap_ns chop_in_gap chop_margin_ns chop_period_us first_state_us
else
  echo "chopper measurements failed"
end
if reset_failed eq 0
  let release_ns = release * 1e9
  let assert_ns  = assertion * 1e9
  print release_ns assert_ns
else
  echo "reset measurements failed"
end
print frozen resumed
if current_failed eq 0
  let clock_ua = -current * 1e6
  print clock_ua
else
  echo "current measurement failed"
end
.endc
.end
