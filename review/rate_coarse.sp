* rate_coarse: 0.5 ms of the full-scale sine at reltol 1e-3
* ---------------------------------------------------------------------------
* rate_coarse.sp   Simulation rate of the whole filter, reltol 1e-3
* ---------------------------------------------------------------------------
.include ../cells/lpf_int1.spice
.include ../cells/lpf_int2.spice
.include ../cells/lpf_int3.spice
.include ../cells/lpf_int4.spice
.include ../cells/lpf_int5.spice
.include ../cells/lpf_top.spice
.include ../benches/harness.spice
.param release = {8.5*period}

* Sine starts at zero phase on the release edge, so the ladder rings least.
.param amplitude = 0.35
.param tone      = 1k
.param length    = 0.5m
Vsource_p  source_p  0  SIN({common} {amplitude}  {tone} {release})
Vsource_n  source_n  0  SIN({common} {-amplitude} {tone} {release})
Vchop      chop_pad  0  0

.options interp reltol=1e-3
.tran {period/16} {release+length}


.control
run
rusage all
wrdata rate.dat v(outp) v(outn) v(inp) v(inn)
.endc
