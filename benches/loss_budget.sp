* ============================================================================
* loss_budget.sp  Shares of the tank loss at each mode's centre
* ============================================================================

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
.include $ROOT/circuits/transformer.sp

* The core is drawn, so its parts' schematics are included for the split.
.include $ROOT/circuits/xcore.sp
.include $ROOT/circuits/tswitch.sp
.include $ROOT/circuits/bank.sp

.param sw1_on  = 0
.param sw2_on  = 1
.param sw3_on  = 1
.param code    = 4
.param vtune_v = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies and pins, as in the oscillator benches
* ----------------------------------------------------------------------------
vsupply  vsupply  0        dc {vdd}
rsupply  vsupply  vdd      0.1
rsw1     sw1src   sw1      1k
rsw2     sw2src   sw2      1k
rsw3     sw3src   sw3      1k
vsw1     sw1src   0        dc {sw1_on*vhv}
vsw2     sw2src   0        dc {sw2_on*vhv}
vsw3     sw3src   0        dc {sw3_on*vhv}
rb0      b0src    b0       1k
rb1      b1src    b1       1k
rb2      b2src    b2       1k
vb0      b0src    0        dc {vdd*(code-2*floor(code/2))}
vb1      b1src    0        dc {vdd*(floor(code/2)-2*floor(code/4))}
vb2      b2src    0        dc {vdd*floor(code/4)}
rvtune   vtunesrc vtune    10k
vvtune   vtunesrc 0        dc {vtune_v}
ren      ensrc    en       1k
ven      ensrc    0        dc {vdd}
virefsup irefsup  0        dc {vdd}
iiref    irefsup  iref     50u
rirefout irefsup  iref     1meg
cloadp   outp     0        20f
cloadn   outn     0        20f

* ----------------------------------------------------------------------------
* Oscillator with a probe on every tank terminal of every block
* ----------------------------------------------------------------------------
* The blocks are wired as in the top level auric_tank, which has no probes,
* so a change there must be made here too.
xwindings  wp  w2  w3  wn  transformer
vqwp       tp  wp  0
vqw2       t2  w2  0
vqw3       t3  w3  0
vqwn       tn  wn  0

xcore      cp  cn  c2  c3  vbn  sw1  sw2  sw3  b0  b1  b2  vdd  0  core
vqcp       tp  cp  0
vqcn       tn  cn  0
vqc2       t2  c2  0
vqc3       t3  c3  0

xbias      iref  en  rp  rn  vbn  vbn  vdd  0  bias
vqrp       tp  rp  0
vqrn       tn  rn  0

xvaractor  ap  an  vtune  vdd  0  varactor
vqap       tp  ap  0
vqan       tn  an  0

xbuffer    up  un  outp  outn  en  vdd  0  buffer
vqup       tp  up  0
vqun       tn  un  0

* estimated wiring, as in the top level
cwtp    tp   0    30f
cwtn    tn   0    30f
cwtank  tp   tn   10f
cwt2    t2   0    20f
cwt3    t3   0    20f
cwvbn   vbn  0    20f
cplatep tp   0    {7.8e-6*77.4u*77.4u + 53e-12*4*77.4u}
cplaten tn   0    {7.8e-6*77.4u*77.4u + 53e-12*4*77.4u}

* differential test current, 1 A into tp
idrive  tn  tp  dc 0  ac 1

* ----------------------------------------------------------------------------
* The core's parts as schematics, at the drawn core's pin voltages
* ----------------------------------------------------------------------------
* Ideal copies of every pin voltage, DC and AC, so each part sits at the
* operating point and the drive of the extracted core and loads nothing.
etp    stp   0  tp   0  1
etn    stn   0  tn   0  1
et2    st2   0  t2   0  1
et3    st3   0  t3   0  1
evbn   svbn  0  vbn  0  1
evdd   svdd  0  vdd  0  1
esw1   ssw1  0  sw1  0  1
esw2   ssw2  0  sw2  0  1
esw3   ssw3  0  sw3  0  1
eb0    sb0   0  b0   0  1
eb1    sb1   0  b1   0  1
eb2    sb2   0  b2   0  1

xpair      pp  pn  svbn  svdd  0  xcore
vqpp       stp  pp  0
vqpn       stn  pn  0

xswitches  sp  s2  s3  sn  ssw1  ssw2  ssw3  0  tswitch
vqsp       stp  sp  0
vqs2       st2  s2  0
vqs3       st3  s3  0
vqsn       stn  sn  0

xbank      kp  kn  sb0  sb1  sb2  svdd  0  bank
vqkp       stp  kp  0
vqkn       stn  kn  0

.control
set num_threads=1

* Modes in the order of the code sw1 sw2 sw3
set modes = ( series primary secondary parallel )
let index = 0
foreach pins 1 3 5 6
  let index = index + 1
  set mode = $modes[$&index]
  let on1 = floor($pins/4)
  let on2 = floor($pins/2) - 2*floor($pins/4)
  let on3 = $pins - 2*floor($pins/2)
  alterparam sw1_on = $&on1
  alterparam sw2_on = $&on2
  alterparam sw3_on = $&on3
  reset

* ----------------------------------------------------------------------------
* Transconductance of the pair at the operating point
* ----------------------------------------------------------------------------
  op
  let gm_n1 = @n.xpair.xmn1.nsg13_lv_nmos[gm]
  let gm_n2 = @n.xpair.xmn2.nsg13_lv_nmos[gm]
  let gm_p1 = @n.xpair.xmp1.nsg13_lv_pmos[gm]
  let gm_p2 = @n.xpair.xmp2.nsg13_lv_pmos[gm]
  set gm_n1 = "$&gm_n1"
  set gm_n2 = "$&gm_n2"
  set gm_p1 = "$&gm_p1"
  set gm_p2 = "$&gm_p2"
  destroy all

* ----------------------------------------------------------------------------
* Sweep and the conductance of each block
* ----------------------------------------------------------------------------
* A block's conductance is the power that it takes through its tank
* terminals, as 2 P / |v(tp) - v(tn)|^2, so the blocks add up to the drive's
* Re(Y). The pair's own gain, sum of gm Re(vds conj(vgs)), is taken out of it.
  ac lin 481 1.6g 6.4g
  let vd   = v(tp) - v(tn)
  let vd2  = real(vd)^2 + imag(vd)^2
  let y    = 1/vd
  let b    = imag(y)
  let bdot = deriv(b)

  let p_windings = real(v(tp))*real(i(vqwp)) + imag(v(tp))*imag(i(vqwp)) + real(v(t2))*real(i(vqw2)) + imag(v(t2))*imag(i(vqw2)) + real(v(t3))*real(i(vqw3)) + imag(v(t3))*imag(i(vqw3)) + real(v(tn))*real(i(vqwn)) + imag(v(tn))*imag(i(vqwn))
  let p_core     = real(v(tp))*real(i(vqcp)) + imag(v(tp))*imag(i(vqcp)) + real(v(t2))*real(i(vqc2)) + imag(v(t2))*imag(i(vqc2)) + real(v(t3))*real(i(vqc3)) + imag(v(t3))*imag(i(vqc3)) + real(v(tn))*real(i(vqcn)) + imag(v(tn))*imag(i(vqcn))
  let p_replica  = real(v(tp))*real(i(vqrp)) + imag(v(tp))*imag(i(vqrp)) + real(v(tn))*real(i(vqrn)) + imag(v(tn))*imag(i(vqrn))
  let p_varactor = real(v(tp))*real(i(vqap)) + imag(v(tp))*imag(i(vqap)) + real(v(tn))*real(i(vqan)) + imag(v(tn))*imag(i(vqan))
  let p_buffer   = real(v(tp))*real(i(vqup)) + imag(v(tp))*imag(i(vqup)) + real(v(tn))*real(i(vqun)) + imag(v(tn))*imag(i(vqun))
  let p_pair     = real(v(tp))*real(i(vqpp)) + imag(v(tp))*imag(i(vqpp)) + real(v(tn))*real(i(vqpn)) + imag(v(tn))*imag(i(vqpn))
  let p_switches = real(v(tp))*real(i(vqsp)) + imag(v(tp))*imag(i(vqsp)) + real(v(t2))*real(i(vqs2)) + imag(v(t2))*imag(i(vqs2)) + real(v(t3))*real(i(vqs3)) + imag(v(t3))*imag(i(vqs3)) + real(v(tn))*real(i(vqsn)) + imag(v(tn))*imag(i(vqsn))
  let p_bank     = real(v(tp))*real(i(vqkp)) + imag(v(tp))*imag(i(vqkp)) + real(v(tn))*real(i(vqkn)) + imag(v(tn))*imag(i(vqkn))

* gain of the pair, sources at vss and vdd
  let dp = v(tp) - v(vdd)
  let dn = v(tn) - v(vdd)
  let p_gain = $gm_n1*(real(v(tp))*real(v(xpair.gn1)) + imag(v(tp))*imag(v(xpair.gn1))) + $gm_n2*(real(v(tn))*real(v(xpair.gn2)) + imag(v(tn))*imag(v(xpair.gn2))) + $gm_p1*(real(dp)*real(dn) + imag(dp)*imag(dn)) + $gm_p2*(real(dn)*real(dp) + imag(dn)*imag(dp))

  let g_drive    = real(y)
  let g_gain     = p_gain/vd2
  let g_windings = p_windings/vd2
  let g_switches = p_switches/vd2
  let g_pair     = (p_pair - p_gain)/vd2
  let g_bank     = p_bank/vd2
  let g_varactor = p_varactor/vd2
  let g_buffer   = p_buffer/vd2
  let g_replica  = p_replica/vd2
  let g_extract  = (p_core - p_pair - p_switches - p_bank)/vd2
  let g_blocks   = (p_windings + p_core - p_gain + p_replica + p_varactor + p_buffer)/vd2

* ----------------------------------------------------------------------------
* Values at the resonance of the whole, pair included
* ----------------------------------------------------------------------------
  meas ac f0 when b=0 rise=1
  meas ac slope      find bdot       at=f0
  meas ac drive      find g_drive    at=f0
  meas ac gain       find g_gain     at=f0
  meas ac windings   find g_windings at=f0
  meas ac switches   find g_switches at=f0
  meas ac pair       find g_pair     at=f0
  meas ac bank       find g_bank     at=f0
  meas ac varactor   find g_varactor at=f0
  meas ac buffer     find g_buffer   at=f0
  meas ac replica    find g_replica  at=f0
  meas ac extract    find g_extract  at=f0
  meas ac blocks     find g_blocks   at=f0

* The loss is the drive's conductance with the pair's gain taken out.
  let loss         = drive - gain
  let f0_ghz       = floor(f0/1e6 + 0.5)/1e3
  let loss_ms      = floor(loss*1e5 + 0.5)/1e2
  let q_loaded     = floor(f0*slope/(2*loss)*100 + 0.5)/100
  let windings_pct = floor(windings/loss*1e3 + 0.5)/10
  let switches_pct = floor(switches/loss*1e3 + 0.5)/10
  let pair_pct     = floor(pair/loss*1e3 + 0.5)/10
  let bank_pct     = floor(bank/loss*1e3 + 0.5)/10
  let varactor_pct = floor(varactor/loss*1e3 + 0.5)/10
  let buffer_pct   = floor(buffer/loss*1e3 + 0.5)/10
  let replica_pct  = floor(replica/loss*1e3 + 0.5)/10
  let extract_pct  = floor(extract/loss*1e3 + 0.5)/10
  let total_pct    = floor(blocks/loss*1e3 + 0.5)/10
  let gain_ms      = floor(gain*1e5 + 0.5)/1e2
  echo "budget $mode f0 $&f0_ghz GHz, loss $&loss_ms mS, Q $&q_loaded, pair gain $&gain_ms mS"
  echo "budget $mode windings $&windings_pct switches $&switches_pct pair $&pair_pct bank $&bank_pct varactor $&varactor_pct buffer $&buffer_pct replica $&replica_pct extraction $&extract_pct total $&total_pct %"
  echo "total_pct = $&total_pct"
  destroy all
end
.endc
.end
