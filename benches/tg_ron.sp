lpf_tg on-resistance sweep
* ---------------------------------------------------------------------------
* tg_ron.sp   Unit switch on-resistance from rail to rail
* ---------------------------------------------------------------------------
.param vdd=1.8

vdd   vdd   0 {vdd}
vss   vss   0 0
von   on    0 {vdd}
voff  on_n  0 0

* on, swept from 0 to vdd with 10 mV across
vfrac frac  0 0
ea    a     0 vol='v(frac)*{vdd}'
eb    b     0 a 0 1
vdrop b     bx -0.01
Xon   a bx on on_n vdd vss lpf_tg

.control
dc vfrac 0 1 0.005
let ron    = 0.01 / abs(i(vdrop)) / 1000
let window = (v(a) ge 0.4) & (v(a) le 1.3)
let ron_window_kohm = vecmax(ron * window)
let ron_peak_kohm   = vecmax(ron)
let ron_min_kohm    = vecmin(ron)
print ron_window_kohm ron_peak_kohm ron_min_kohm
wrdata ron.dat ron
.endc
.end
