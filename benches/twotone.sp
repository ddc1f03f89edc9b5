* twotone: 1 kHz and 8 kHz small signals together, 2 ms from release
* ---------------------------------------------------------------------------
* twotone.sp   Passband gain and stopband attenuation on transistors
* ---------------------------------------------------------------------------
.include ../cells/lpf_int1.spice
.include ../cells/lpf_int2.spice
.include ../cells/lpf_int3.spice
.include ../cells/lpf_int4.spice
.include ../cells/lpf_top.spice
.include harness.spice
.param release = {8.5*period}

* Both tones start at zero phase on the release edge, 0.1 V peak each.
.param amplitude = 0.05
.param length    = 2m
Vsource_p  source_p  tone_p  SIN({common} {amplitude}  1k {release})
Vtone_p    tone_p    0       SIN(0        {amplitude}  8k {release})
Vsource_n  source_n  tone_n  SIN({common} {-amplitude} 1k {release})
Vtone_n    tone_n    0       SIN(0        {-amplitude} 8k {release})
Vchop      chop_pad  0  0

.save v(outp) v(outn) v(inp) v(inn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb) v(ready)
.tran {period/16} {release+length}

.control
* ngspice cuts trtol to 1 for the whole circuit where XSPICE devices sit,
* which doubles the time points, so restore the default of 7.
set xtrtol=7
run
wrdata twotone.dat v(outp) v(outn) v(inp) v(inn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb) v(ready)
.endc
