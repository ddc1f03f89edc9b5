* reset: rst_n held 200 us, then 40 us of filtering with the inputs at rest
* ---------------------------------------------------------------------------
* reset.sp   Common mode of every integrator in and after reset
* ---------------------------------------------------------------------------
.include ../cells/lpf_top.spice
.include harness.spice
.param release = {25.5*period}

Vsource_p  source_p  0  {common}
Vsource_n  source_n  0  {common}
Vchop      chop_pad  0  0

.save v(xfilter.v1p) v(xfilter.v1n) v(xfilter.i2p) v(xfilter.i2n) v(xfilter.v3p) v(xfilter.v3n)
+ v(xfilter.i4p) v(xfilter.i4n) v(outp) v(outn) v(xfilter.vcmo) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb)
.tran {period/16} {release+6*period}

.control
* ngspice cuts trtol to 1 for the whole circuit where XSPICE devices sit,
* which doubles the time points, so restore the default of 7.
set xtrtol=7
run
wrdata reset.dat v(xfilter.v1p) v(xfilter.v1n) v(xfilter.i2p) v(xfilter.i2n) v(xfilter.v3p) v(xfilter.v3n)
+ v(xfilter.i4p) v(xfilter.i4n) v(outp) v(outn) v(xfilter.vcmo) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb)
.endc
