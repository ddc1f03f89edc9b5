* rate_ideal: 0.2 ms of the full-scale sine with ideal clock sources
* ---------------------------------------------------------------------------
* rate_ideal.sp   Simulation rate of the whole filter, ideal clocks
* ---------------------------------------------------------------------------
.include lpf_top_ideal.spice
.include ../benches/harness.spice
.param release = {8.5*period}

.param amplitude = 0.35
Vsource_p  source_p  0  SIN({common} {amplitude}  1k {release})
Vsource_n  source_n  0  SIN({common} {-amplitude} 1k {release})
Vchop      chop_pad  0  0

.save v(outp) v(outn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb)
.tran {period/16} 0.2m

.control
* ngspice cuts trtol to 1 for the whole circuit where XSPICE devices sit,
* which doubles the time points, so restore the default of 7.
set xtrtol=7
run
rusage all
set filetype=ascii
write rate.raw v(outp) v(outn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb)
.endc
