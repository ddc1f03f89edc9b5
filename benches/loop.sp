* loop: differential and common-mode loop gain of every integrator's OTA, and of the vcmc replica loop
* ---------------------------------------------------------------------------
* loop.sp   Loop gain in transfer and hold networks
* ---------------------------------------------------------------------------

.options klu

* ---------------------------------------------------------------------------
* Capacitors per side in pF
* ---------------------------------------------------------------------------
.param ci1 = 103.1  cb1 = 49.3  clt1 = 13.2  clh1 = 15.0
.param ci2 = 121.8  cb2 = 24.7  clt2 = 29.3  clh2 = 0
.param ci3 = 114.0  cb3 = 22.0  clt3 = 22.9  clh3 = 0
.param ci4 = 93.4   cb4 = 19.0  clt4 = 21.1  clh4 = 0
.param ci5 = 52.8   cb5 = 19.2  clt5 = 9.6   clh5 = 9.7
.param wire = 0.3

* ---------------------------------------------------------------------------
* Supply and static clocks
* ---------------------------------------------------------------------------
* Switches and the chopper are frozen, chopper in state A.
Vdd      vdd     0  {vdd}
Vss      vss     0  0
Von      on_pad  0  {vdd}
Voff     off_pad 0  0
Ron      on_pad  on     100
Ron_n    off_pad on_n   100
Roff     off_pad off    100
Roff_n   on_pad  off_n  100

* ---------------------------------------------------------------------------
* Networks
* ---------------------------------------------------------------------------
* Each network has its own bias and references. With shared references the
* simultaneous injection into all ten networks couples them, and each
* network's loop gain would no longer be the one being measured.
Xint1_transfer on on_n off off_n vdd vss transfer ci={ci1} cb={cb1} cl={clt1}
Xint2_transfer on on_n off off_n vdd vss transfer ci={ci2} cb={cb2} cl={clt2}
Xint3_transfer on on_n off off_n vdd vss transfer ci={ci3} cb={cb3} cl={clt3}
Xint4_transfer on on_n off off_n vdd vss transfer ci={ci4} cb={cb4} cl={clt4}
Xint5_transfer on on_n off off_n vdd vss transfer ci={ci5} cb={cb5} cl={clt5}
Xint1_hold     on on_n off off_n vdd vss hold     ci={ci1} cl={clh1}
Xint2_hold     on on_n off off_n vdd vss hold     ci={ci2} cl={clh2}
Xint3_hold     on on_n off off_n vdd vss hold     ci={ci3} cl={clh3}
Xint4_hold     on on_n off off_n vdd vss hold     ci={ci4} cl={clh4}
Xint5_hold     on on_n off off_n vdd vss hold     ci={ci5} cl={clh5}
Xreplica_refresh on on_n off off_n vdd vss replica
Xreplica_share   off off_n on on_n vdd vss replica

* ---------------------------------------------------------------------------
* Transfer network
* ---------------------------------------------------------------------------
* Branch capacitors hang from the summing nodes to vcmo and the downstream
* sampling capacitors from the outputs to vcmi, each through two switches.
* The CMFB refreshes (ph1) while its integrator transfers.
.subckt transfer on on_n off off_n vdd vss ci=100 cb=10 cl=10
Xbias    vbp vbpc vbn vbnc vcmc vcmc vcmi vcmo vdd vss lpf_bias
* Bias hints, so that the operating point converges at ss_cold
.nodeset v(vbn)=0.6 v(vbp)={vdd-0.7} v(vbpc)={vdd-0.95} v(vbnc)=0.9 v(xbias.core_g)={vdd-0.55}
.nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(x_a)={0.31*vdd} v(x_b)={0.31*vdd} v(cmc_x)=0.6 v(cmc_y)=0.6
Xota     y_b y_a out_p out_n cmc_y vbp vbpc vbn vbnc on on_n off off_n vdd vss lpf_ota
Xcmfb    out_p out_n cmc_x vcmo vcmc on on_n off off_n vdd vss lpf_cmfb

XCi_a    x_a      out_p    sky130_fd_pr__cap_mim_m3_1 W={sqrt(ci*500)} L={sqrt(ci*500)}
XCi_b    x_b      out_n    sky130_fd_pr__cap_mim_m3_1 W={sqrt(ci*500)} L={sqrt(ci*500)}

Xdump_a  x_a      branch_a on on_n vdd vss lpf_tg
Xdump_b  x_b      branch_b on on_n vdd vss lpf_tg
XCb_a    branch_a bottom_a sky130_fd_pr__cap_mim_m3_1 W={sqrt(cb*500)} L={sqrt(cb*500)}
XCb_b    branch_b bottom_b sky130_fd_pr__cap_mim_m3_1 W={sqrt(cb*500)} L={sqrt(cb*500)}
Xret_a   bottom_a vcmo     on on_n vdd vss lpf_tg
Xret_b   bottom_b vcmo     on on_n vdd vss lpf_tg

Xsamp_a  out_p    load_a   on on_n vdd vss lpf_tg
Xsamp_b  out_n    load_b   on on_n vdd vss lpf_tg
XCl_a    top_a    load_a   sky130_fd_pr__cap_mim_m3_1 W={sqrt(max(cl,0.01)*500)} L={sqrt(max(cl,0.01)*500)}
XCl_b    top_b    load_b   sky130_fd_pr__cap_mim_m3_1 W={sqrt(max(cl,0.01)*500)} L={sqrt(max(cl,0.01)*500)}
Xrst_a   top_a    vcmi     on on_n vdd vss lpf_tg
Xrst_b   top_b    vcmi     on on_n vdd vss lpf_tg

Cwire_xa x_a      vss      {wire*1p}
Cwire_xb x_b      vss      {wire*1p}
Cwire_oa out_p    vss      {wire*1p}
Cwire_ob out_n    vss      {wire*1p}

* loop breaks, Middlebrook voltage and current injection
Vinj_a   y_a      x_a      dc 0 ac 0
Vinj_b   y_b      x_b      dc 0 ac 0
Iinj_a   vss      y_a      dc 0 ac 0
Iinj_b   vss      y_b      dc 0 ac 0
Vinj_cm  cmc_y    cmc_x    dc 0 ac 0
Iinj_cm  vss      cmc_y    dc 0 ac 0

* The summing nodes and cmc have no DC path in this network. A servo through
* a large inductor sets their operating point and is open above 1 mHz. The
* cmc servo holds cmc - vcmc = out_cm - vcmo, the balance that the switched
* capacitors of the CMFB settle to.
Eservo_a servo_a  vss      vol='v(vcmi)+5*(v(out_p)-v(out_n))'
Eservo_b servo_b  vss      vol='v(vcmi)-5*(v(out_p)-v(out_n))'
Eservo_c servo_c  vss      vol='v(vcmc)+(v(out_p)+v(out_n))/2-v(vcmo)'
Lservo_a servo_a  x_a      1e12
Lservo_b servo_b  x_b      1e12
Lservo_c servo_c  cmc_x    1e12
.ends transfer

* ---------------------------------------------------------------------------
* Hold network
* ---------------------------------------------------------------------------
* Only the integrating capacitor, wiring and the hold load remain, with the
* open transfer switches of the branches, whose far side is reset to vcmi.
* The CMFB shares (ph2) while its integrator holds.
.subckt hold on on_n off off_n vdd vss ci=100 cl=0
Xbias    vbp vbpc vbn vbnc vcmc vcmc vcmi vcmo vdd vss lpf_bias
.nodeset v(vbn)=0.6 v(vbp)={vdd-0.7} v(vbpc)={vdd-0.95} v(vbnc)=0.9 v(xbias.core_g)={vdd-0.55}
.nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(x_a)={0.31*vdd} v(x_b)={0.31*vdd} v(cmc_x)=0.6 v(cmc_y)=0.6
Xota     y_b y_a out_p out_n cmc_y vbp vbpc vbn vbnc on on_n off off_n vdd vss lpf_ota
Xcmfb    out_p out_n cmc_x vcmo vcmc off off_n on on_n vdd vss lpf_cmfb

XCi_a    x_a      out_p    sky130_fd_pr__cap_mim_m3_1 W={sqrt(ci*500)} L={sqrt(ci*500)}
XCi_b    x_b      out_n    sky130_fd_pr__cap_mim_m3_1 W={sqrt(ci*500)} L={sqrt(ci*500)}

Xdump_a  x_a      branch_a off off_n vdd vss lpf_tg
Xdump_b  x_b      branch_b off off_n vdd vss lpf_tg
Xreset_a branch_a vcmi     on  on_n  vdd vss lpf_tg
Xreset_b branch_b vcmi     on  on_n  vdd vss lpf_tg

Xsamp_a  out_p    load_a   on on_n vdd vss lpf_tg
Xsamp_b  out_n    load_b   on on_n vdd vss lpf_tg
XCl_a    top_a    load_a   sky130_fd_pr__cap_mim_m3_1 W={sqrt(max(cl,0.01)*500)} L={sqrt(max(cl,0.01)*500)}
XCl_b    top_b    load_b   sky130_fd_pr__cap_mim_m3_1 W={sqrt(max(cl,0.01)*500)} L={sqrt(max(cl,0.01)*500)}
Xrst_a   top_a    vcmi     on on_n vdd vss lpf_tg
Xrst_b   top_b    vcmi     on on_n vdd vss lpf_tg

Cwire_xa x_a      vss      {wire*1p}
Cwire_xb x_b      vss      {wire*1p}
Cwire_oa out_p    vss      {wire*1p}
Cwire_ob out_n    vss      {wire*1p}

Vinj_a   y_a      x_a      dc 0 ac 0
Vinj_b   y_b      x_b      dc 0 ac 0
Iinj_a   vss      y_a      dc 0 ac 0
Iinj_b   vss      y_b      dc 0 ac 0
Vinj_cm  cmc_y    cmc_x    dc 0 ac 0
Iinj_cm  vss      cmc_y    dc 0 ac 0

Eservo_a servo_a  vss      vol='v(vcmi)+5*(v(out_p)-v(out_n))'
Eservo_b servo_b  vss      vol='v(vcmi)-5*(v(out_p)-v(out_n))'
Eservo_c servo_c  vss      vol='v(vcmc)+(v(out_p)+v(out_n))/2-v(vcmo)'
Lservo_a servo_a  x_a      1e12
Lservo_b servo_b  x_b      1e12
Lservo_c servo_c  cmc_x    1e12
.ends hold

* ---------------------------------------------------------------------------
* Replica loop
* ---------------------------------------------------------------------------
* The loop of lpf_bias is broken between its amplifier's output (vcmc) and the
* replica's control gate (vcmc_return). vcmc carries the switched capacitors
* of all five CMFBs, either refreshing (10 pF, where a clock phase connects
* at most 6 pF) or sharing (none), and the worse margin counts.
.subckt replica refresh refresh_n share share_n vdd vss
Xbias    vbp vbpc vbn vbnc vcmc_x vcmc_y vcmi vcmo vdd vss lpf_bias
.nodeset v(vbn)=0.6 v(vbp)={vdd-0.7} v(vbpc)={vdd-0.95} v(vbnc)=0.9 v(xbias.core_g)={vdd-0.55}

Xcmfb1   vcmo vcmo vbn vcmo vcmc_x refresh refresh_n share share_n vdd vss lpf_cmfb
Xcmfb2   vcmo vcmo vbn vcmo vcmc_x refresh refresh_n share share_n vdd vss lpf_cmfb
Xcmfb3   vcmo vcmo vbn vcmo vcmc_x refresh refresh_n share share_n vdd vss lpf_cmfb
Xcmfb4   vcmo vcmo vbn vcmo vcmc_x refresh refresh_n share share_n vdd vss lpf_cmfb
Xcmfb5   vcmo vcmo vbn vcmo vcmc_x refresh refresh_n share share_n vdd vss lpf_cmfb
Cwire    vcmc_x   vss      60f

Vinj_r   vcmc_y   vcmc_x   dc 0 ac 0
Iinj_r   vss      vcmc_y   dc 0 ac 0
.ends replica

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set transfer = ( int1_transfer int2_transfer int3_transfer int4_transfer int5_transfer )
set hold = ( int1_hold int2_hold int3_hold int4_hold int5_hold )
set networks = ( $transfer $hold )
set replicas = ( replica_refresh replica_share )
op

* Voltage injection, then current injection. Differential and CM
* injections share a run because the frozen circuit is symmetric, so
* neither excites the other's measured quantities.
foreach net $networks
  alter @v.x{$net}.vinj_a[acmag] = 0.5
  alter @v.x{$net}.vinj_b[acmag] = 0.5
  alter @v.x{$net}.vinj_b[acphase] = 180
  alter @v.x{$net}.vinj_cm[acmag] = 1
end
foreach net $replicas
  alter @v.x{$net}.vinj_r[acmag] = 1
end
ac dec 20 10 1g
foreach net $networks
  alter @v.x{$net}.vinj_a[acmag] = 0
  alter @v.x{$net}.vinj_b[acmag] = 0
  alter @v.x{$net}.vinj_cm[acmag] = 0
  alter @i.x{$net}.iinj_a[acmag] = 0.5
  alter @i.x{$net}.iinj_b[acmag] = 0.5
  alter @i.x{$net}.iinj_b[acphase] = 180
  alter @i.x{$net}.iinj_cm[acmag] = 1
end
foreach net $replicas
  alter @v.x{$net}.vinj_r[acmag] = 0
  alter @i.x{$net}.iinj_r[acmag] = 1
end
ac dec 20 10 1g

* Worst margins start high, so any network that fails pulls them down.
let pm_deg    = 999
let cm_pm_deg = 999
let gain_db   = 999
let tau_us    = 0
let vcmc_pm_deg = 999

* mode 1 is the differential loop, mode 2 the common-mode loop
foreach net $networks
  foreach mode 1 2
    if $mode eq 1
      let tv = -(ac1.v(x{$net}.x_a)-ac1.v(x{$net}.x_b))/(ac1.v(x{$net}.y_a)-ac1.v(x{$net}.y_b))
      let ix = ac2.i(v.x{$net}.vinj_a)-ac2.i(v.x{$net}.vinj_b)
      let ti = ix/(1-ix)
      let ota = (ac1.v(x{$net}.out_p)-ac1.v(x{$net}.out_n))/(ac1.v(x{$net}.y_b)-ac1.v(x{$net}.y_a))
    else
      let tv = -ac1.v(x{$net}.cmc_x)/ac1.v(x{$net}.cmc_y)
      let ix = ac2.i(v.x{$net}.vinj_cm)
      let ti = ix/(1-ix)
    end
    let loop = (tv*ti-1)/(tv+ti+2)
    let magnitude = mag(loop)
    let phase = 180/pi*cph(loop)
    let count = length(magnitude)

    * A loop must start as negative feedback above unity gain.
    let margin = 0
    let crossing = 0
    if magnitude[0] gt 1 and abs(phase[0]) lt 90
      let last  = count-1
      let upper = magnitude[0,last-1]
      let lower = magnitude[1,last]
      let down  = (upper ge 1)*(lower lt 1)
      if vecmax(down) gt 0
        * every fall through unity gain, interpolated
        let share = (upper-1)/((upper-lower)*down+1-down)
        let cross_phase = phase[0,last-1]+share*(phase[1,last]-phase[0,last-1])
        let margin = vecmin(down*(180+cross_phase)+(1-down)*999)
        let first = vecmin(vector(last)+1e9*(1-down))
        let crossing = real(frequency[first])+share[first]*real(frequency[first+1]-frequency[first])
      end
    end

    if $mode eq 1
      let ugf = crossing/1e6
      let gain = db(mag(ota[0]))
      echo pm_{$net} = $&margin
      echo ugf_mhz_{$net} = $&ugf
      echo gain_db_{$net} = $&gain
      if margin lt pm_deg
        let pm_deg = margin
      end
      if gain lt gain_db
        let gain_db = gain
      end
      if crossing gt 0
        let tau_{$net} = 1e6/(2*pi*crossing)
      else
        let tau_{$net} = 999
      end
    else
      echo cm_pm_{$net} = $&margin
      let cm_ugf = crossing/1e6
      echo cm_ugf_mhz_{$net} = $&cm_ugf
      if margin lt cm_pm_deg
        let cm_pm_deg = margin
      end
    end
  end
end

* replica loop, broken at vcmc
foreach net $replicas
  let tv = -ac1.v(x{$net}.vcmc_x)/ac1.v(x{$net}.vcmc_y)
  let ix = ac2.i(v.x{$net}.vinj_r)
  let ti = ix/(1-ix)
  let loop = (tv*ti-1)/(tv+ti+2)
  let magnitude = mag(loop)
  let phase = 180/pi*cph(loop)
  let count = length(magnitude)
  let margin = 0
  let crossing = 0

  * Its dominant pole lies near 1 Hz, so at 10 Hz negative feedback already
  * reads about -85 degrees.
  if magnitude[0] gt 1 and phase[0] gt -135 and phase[0] lt 45
    let last  = count-1
    let upper = magnitude[0,last-1]
    let lower = magnitude[1,last]
    let down  = (upper ge 1)*(lower lt 1)
    if vecmax(down) gt 0
      let share = (upper-1)/((upper-lower)*down+1-down)
      let cross_phase = phase[0,last-1]+share*(phase[1,last]-phase[0,last-1])
      let margin = vecmin(down*(180+cross_phase)+(1-down)*999)
      let first = vecmin(vector(last)+1e9*(1-down))
      let crossing = real(frequency[first])+share[first]*real(frequency[first+1]-frequency[first])
    end
  end
  let ugf = crossing/1e3
  let gain = db(magnitude[0])
  echo pm_{$net} = $&margin
  echo ugf_khz_{$net} = $&ugf
  echo gain_db_{$net} = $&gain
  if margin lt vcmc_pm_deg
    let vcmc_pm_deg = margin
  end
end

* settling time constant of the transfer networks, from the crossover
foreach int 1 2 3 4 5
  let tau = tau_int{$int}_transfer
  echo tau_us_int{$int} = $&tau
  if tau gt tau_us
    let tau_us = tau
  end
end

echo pm_deg = $&pm_deg
echo cm_pm_deg = $&cm_pm_deg
echo gain_db = $&gain_db
echo tau_us = $&tau_us
echo vcmc_pm_deg = $&vcmc_pm_deg
.endc
.end
