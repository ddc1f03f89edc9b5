* startup: bias current and the vcmc replica loop after fast and slow supply ramps from 0 V
* ---------------------------------------------------------------------------
* startup.sp   Bias start-up from supply ramps
* ---------------------------------------------------------------------------
.param fast = 1u
.param slow = 1m

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The DC values give the reference operating point, the ramps the transient.
Vfast    supply_fast 0  dc {vdd} pwl(0 0 {fast} {vdd})
Vslow    supply_slow 0  dc {vdd} pwl(0 0 {slow} {vdd})
Rfast    supply_fast vdd_fast 2
Rslow    supply_slow vdd_slow 2

Xfast    vdd_fast 0 loaded_bias
Xslow    vdd_slow 0 loaded_bias

* ---------------------------------------------------------------------------
* Bias with its five OTAs
* ---------------------------------------------------------------------------
* The OTAs hang on the bias lines with their inputs at vcmi and cmc tied to
* vbn, as in reset. Chopper in state A. The five CMFBs hold their switched
* capacitors on vcmc, refreshing.
.subckt loaded_bias vdd vss
Xbias    vbp vbpc vbn vbnc vcmc vcmc vcmi vcmo vdd vss lpf_bias
Xcmfb1   out1_p out1_n vbn vcmo vcmc vdd vss vss vdd vdd vss lpf_cmfb
Xcmfb2   out2_p out2_n vbn vcmo vcmc vdd vss vss vdd vdd vss lpf_cmfb
Xcmfb3   out3_p out3_n vbn vcmo vcmc vdd vss vss vdd vdd vss lpf_cmfb
Xcmfb4   out4_p out4_n vbn vcmo vcmc vdd vss vss vdd vdd vss lpf_cmfb
Xcmfb5   out5_p out5_n vbn vcmo vcmc vdd vss vss vdd vdd vss lpf_cmfb
Xota1    vcmi vcmi out1_p out1_n vbn vbp vbpc vbn vbnc vdd vss vss vdd vdd vss lpf_ota
Xota2    vcmi vcmi out2_p out2_n vbn vbp vbpc vbn vbnc vdd vss vss vdd vdd vss lpf_ota
Xota3    vcmi vcmi out3_p out3_n vbn vbp vbpc vbn vbnc vdd vss vss vdd vdd vss lpf_ota
Xota4    vcmi vcmi out4_p out4_n vbn vbp vbpc vbn vbnc vdd vss vss vdd vdd vss lpf_ota
Xota5    vcmi vcmi out5_p out5_n vbn vbp vbpc vbn vbnc vdd vss vss vdd vdd vss lpf_ota
.ends loaded_bias

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* The core current is read as the drop across the core resistor, so the
* ratio to the operating point needs no resistor value.
.control
save v(vdd_fast) v(vdd_slow) v(xfast.xbias.core_r) v(xslow.xbias.core_r)
save v(xfast.vcmc) v(xslow.vcmc) v(xfast.vcmo) v(xslow.vcmo)
save v(xfast.xbias.rep_out) v(xslow.xbias.rep_out)
op
let drop_op_mv = 1000*(v(vdd_fast)-v(xfast.xbias.core_r))
let vcmc_op = v(xfast.vcmc)
let replica_offset_mv = 1000*(v(xfast.xbias.rep_out)-v(xfast.vcmo))
echo drop_op_mv = $&drop_op_mv
echo vcmc_op_v = $&vcmc_op
echo replica_offset_mv = $&replica_offset_mv

tran 0.1u 1.3m
let drop_fast = v(vdd_fast)-v(xfast.xbias.core_r)
let drop_slow = v(vdd_slow)-v(xslow.xbias.core_r)
let last = length(drop_fast)-1
let bias_ratio_fast = drop_fast[last]*1000/op1.drop_op_mv
let bias_ratio_slow = drop_slow[last]*1000/op1.drop_op_mv
echo bias_ratio_fast = $&bias_ratio_fast
echo bias_ratio_slow = $&bias_ratio_slow

* the ramp farther from its operating point
if abs(bias_ratio_fast-1) gt abs(bias_ratio_slow-1)
  let bias_ratio = bias_ratio_fast
else
  let bias_ratio = bias_ratio_slow
end
echo bias_ratio = $&bias_ratio

* vcmc against its operating point, the replica output against vcmo
let vcmc_fast = v(xfast.vcmc)
let vcmc_slow = v(xslow.vcmc)
let replica_fast = v(xfast.xbias.rep_out)-v(xfast.vcmo)
let replica_slow = v(xslow.xbias.rep_out)-v(xslow.vcmo)
let vcmc_error_mv = 1000*abs(vcmc_fast[last]-op1.vcmc_op)
let error_mv = 1000*abs(vcmc_slow[last]-op1.vcmc_op)
if error_mv gt vcmc_error_mv
  let vcmc_error_mv = error_mv
end
let error_mv = 1000*abs(replica_fast[last])
if error_mv gt vcmc_error_mv
  let vcmc_error_mv = error_mv
end
let error_mv = 1000*abs(replica_slow[last])
if error_mv gt vcmc_error_mv
  let vcmc_error_mv = error_mv
end
echo vcmc_error_mv = $&vcmc_error_mv
.endc
.end
