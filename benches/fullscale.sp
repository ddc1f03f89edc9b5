* fullscale: 1 kHz at 1.4 Vpp differential output, 3 ms from release
* ---------------------------------------------------------------------------
* fullscale.sp   Full-scale sine through the whole filter
* ---------------------------------------------------------------------------
.include ../cells/lpf_top.spice
.include harness.spice
.param release = {8.5*period}

* Sine starts at zero phase on the release edge, so the ladder rings least.
.param amplitude = 0.35
.param tone      = 1k
.param length    = 3m
Vsource_p  source_p  0  SIN({common} {amplitude}  {tone} {release})
Vsource_n  source_n  0  SIN({common} {-amplitude} {tone} {release})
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
