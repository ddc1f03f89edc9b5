* fullscale_90: fullscale with the sine started at its peak on release
* ---------------------------------------------------------------------------
* fullscale_90.sp   Full-scale sine, started 90 degrees late
* ---------------------------------------------------------------------------
.include ../cells/lpf_top.spice
.include ../benches/harness.spice
.param release = {8.5*period}

* Sine starts at its peak on the release edge, where the ladder rings most.
.param amplitude = 0.35
.param tone      = 1k
.param length    = 3m
Vsource_p  source_p  0  SIN({common} {amplitude}  {tone} {release} 0 90)
Vsource_n  source_n  0  SIN({common} {-amplitude} {tone} {release} 0 90)
Vchop      chop_pad  0  0

.save v(outp) v(outn) v(inp) v(inn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb) v(charge) v(ready)
.tran {period/16} {release+length}


.control
* ngspice cuts trtol to 1 for the whole circuit where XSPICE devices sit,
* which doubles the time points, so restore the default of 7.
set xtrtol=7
run
wrdata fullscale.dat v(outp) v(outn) v(inp) v(inn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb) v(charge) v(ready)
.endc
