* offset: inputs shorted through the source impedance, chopping on, 1 ms
* ---------------------------------------------------------------------------
* offset.sp   Output offset of one mismatch sample
* ---------------------------------------------------------------------------
.include ../cells/lpf_top.spice
.include harness.spice
.param release = {8.5*period}

.param length = 1m
Vsource_p  source_p  0  {common}
Vsource_n  source_n  0  {common}
Vchop      chop_pad  0  0

.save v(outp) v(outn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb)
.tran {period/16} {release+length}

.control
* ngspice cuts trtol to 1 for the whole circuit where XSPICE devices sit,
* which doubles the time points, so restore the default of 7.
set xtrtol=7
run
wrdata offset.dat v(outp) v(outn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb)
.endc
