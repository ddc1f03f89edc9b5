* ---------------------------------------------------------------------------
* harness.spice   Supply, clock, reset and loads of the filter
* ---------------------------------------------------------------------------
* Reset is released on the clock's rising edge at release, which the deck
* sets to a rising edge (k + 0.5 periods), after rst_n was seen high at the
* falling edge before it. Ladder samples are taken a sixteenth of a period
* before each rising edge, where every output holds.

* Integrate with gear, because the trapezoidal rule flips bistable latches
* of lpf_clkgen within one time step while their inputs hold. A relative
* tolerance of 5e-4 keeps the ladder's samples within 0.04 mV rms of a run
* at 1e-4 (make review-tolerance).
.options method=gear reltol=5e-4 klu

.param period  = 7.8125u
.param duty    = 0.5
.param common  = 0.9

* ---------------------------------------------------------------------------
* Supply with charge meter
* ---------------------------------------------------------------------------
Vdd      vdd        0           {vdd}
* The meter starts after 1 ns, so the operating point leaves it at zero.
Vsense   vdd        vdd_filter  0
Bcharge  0          charge      I = time > 1n ? i(Vsense) : 0
Ccharge  charge     0           1
Rcharge  charge     0           1e15

* ---------------------------------------------------------------------------
* Clock, reset and test pin through their drivers' impedance
* ---------------------------------------------------------------------------
Vclock   clock_pad  0  PULSE(0 {vdd} {period/2} 5n 5n {duty*period-5n} {period})
Rclock   clock_pad  clk       200
Vrst     rst_pad    0  PWL(0 0 {release-0.75*period} 0 {release-0.75*period+5n} {vdd})
Rrst     rst_pad    rst_n     1k
Rchop    chop_pad   chop_off  1k

* ---------------------------------------------------------------------------
* Filter, source impedance and next-stage load
* ---------------------------------------------------------------------------
Rsource_p  source_p  inp  1k
Rsource_n  source_n  inn  1k
Xfilter    inp inn outp outn clk rst_n chop_off ready vdd_filter 0 lpf_top
Cload_p    outp      0    2p
Cload_n    outn      0    2p
Cload_r    ready     0    1p

* ---------------------------------------------------------------------------
* Starting point
* ---------------------------------------------------------------------------
* Each CMFB holds cmc on capacitors alone, so the operating point takes it
* from here. The CMFB corrects it within a few periods of reset.
.ic v(xfilter.xint1.cmc)=0.55 v(xfilter.xint2.cmc)=0.55 v(xfilter.xint3.cmc)=0.55
+   v(xfilter.xint4.cmc)=0.55 v(xfilter.xint5.cmc)=0.55
