* ota_dc: incremental gain over the output swing and saturation margins
* ---------------------------------------------------------------------------
* ota_dc.sp   OTA gain across the swing, int1 conditions
* ---------------------------------------------------------------------------
.param target = 0

* ---------------------------------------------------------------------------
* Supply, frozen chopper and bias
* ---------------------------------------------------------------------------
Vdd      vdd     0  {vdd}
Vss      vss     0  0
Von      on_pad  0  {vdd}
Voff     off_pad 0  0
Rcha     on_pad  cha    100
Rcha_n   off_pad cha_n  100
Rchb     off_pad chb    100
Rchb_n   on_pad  chb_n  100

Xbias    vbp vbpc vbn vbnc vcmc vcmc vcmi vcmo vdd vss lpf_bias
.nodeset v(vbn)=0.6 v(vbp)={vdd-0.7} v(vbpc)={vdd-0.95} v(vbnc)=0.9 v(xbias.core_g)={vdd-0.55}

* ---------------------------------------------------------------------------
* OTA with int1's output load
* ---------------------------------------------------------------------------
* At DC int1's capacitive network only sets the operating point, which the
* servo below reproduces.
Xota     in_p in_n out_p out_n cmc vbp vbpc vbn vbnc cha cha_n chb chb_n vdd vss lpf_ota
XCload_p out_p   vss  sky130_fd_pr__cap_mim_m3_1 W=81 L=81
XCload_n out_n   vss  sky130_fd_pr__cap_mim_m3_1 W=81 L=81

* The servo holds the differential output at the target and cmc at the CMFB's
* balance point. It reaches the OTA through inductors, so at 1 Hz the OTA is
* open loop and driven only by the test sources.
Edm      servo_dm vss vol='v(out_p)-v(out_n)-{target}'
Eservo_p servo_p  vss vol='v(vcmi)-v(servo_dm)/2'
Eservo_n servo_n  vss vol='v(vcmi)+v(servo_dm)/2'
Eservo_c servo_c  vss vol='v(vcmc)+(v(out_p)+v(out_n))/2-v(vcmo)'
Lservo_p servo_p  test_p 1e15
Lservo_n servo_n  test_n 1e15
Lservo_c servo_c  cmc    1e15
Vtest_p  in_p     test_p dc 0 ac 0.5
Vtest_n  in_n     test_n dc 0 ac 0.5 180

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
* nine levels, 0.37 V a side at the extremes
let swing = 0.37
let gain_swing_db = 999
let levels = 9
let k = 0
while k lt levels
  let vod = 2*swing*(2*k/(levels-1)-1)
  alterparam target = $&vod
  reset
  op
  let side_p = v(out_p)
  let side_n = v(out_n)
  echo outputs $&side_p V and $&side_n V
  ac lin 1 1 1
  let gain = db(mag((v(out_p)-v(out_n))/(v(in_p)-v(in_n))))
  echo incremental gain $&gain dB
  if gain lt gain_swing_db
    let gain_swing_db = gain
  end
  let k = k+1
end

* saturation margin at the quiescent point
alterparam target = 0
reset
op
let sat_margin_mv = 999
foreach device tail pair_a pair_b load_n load_p pcas_n pcas_p
  let vds = abs(@m.xota.xm{$device}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vdsat = abs(@m.xota.xm{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin = 1000*(vds-vdsat)
  echo margin_mv_{$device} = $&margin
  if margin lt sat_margin_mv
    let sat_margin_mv = margin
  end
end
foreach device sink_n sink_p cmc_n cmc_p
  let vds = @m.xota.xm{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xota.xm{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin = 1000*(vds-vdsat)
  echo margin_mv_{$device} = $&margin
  if margin lt sat_margin_mv
    let sat_margin_mv = margin
  end
end
foreach device ncas_n ncas_p
  let vds = @m.xota.xm{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xota.xm{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = 1000*(vds-vdsat)
  echo margin_mv_{$device} = $&margin
  if margin lt sat_margin_mv
    let sat_margin_mv = margin
  end
end

echo gain_swing_db = $&gain_swing_db
echo sat_margin_mv = $&sat_margin_mv
.endc
.end
