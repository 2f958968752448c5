* ============================================================================
* ratings.sp  Device voltages against the kit's ratings
* ============================================================================
* The SG13G2 Process Specification rates sg13_lv gates at 1.65 V (sections
* 2.1 and 2.2) and gives no lower drain rating, so every terminal pair of an
* sg13_lv device that the tank reaches is held to 1.65 V. It rates the
* sg13_hv gate at 3.3 V (section 2.4), which the bench holds for the gate to
* either channel end of every tank switch. Every switch setting is run, 000
* and 111 included, at code 0, where the swing is largest, and at both ends
* of vtune, since the varactor gates see their largest voltage at the top.

.include $ROOT/benches/fixture.sp
.csparam vddc = {vdd}

.control
set num_threads=1
save tp tn t2 t3 xdut.vbn vdd vtune
save xdut.xcore.xtswitch_g1 xdut.xcore.xtswitch_g2 xdut.xcore.xtswitch_g3
save xdut.xcore.xxcore_gn1 xdut.xcore.xxcore_gn2
save xdut.xcore.xbank_a0 xdut.xcore.xbank_b0p xdut.xcore.xbank_g0
save xdut.xcore.xbank_a1 xdut.xcore.xbank_b1p xdut.xcore.xbank_g1
save xdut.xcore.xbank_a2 xdut.xcore.xbank_b2p xdut.xcore.xbank_g2
save xdut.xvaractor.gp xdut.xvaractor.gn xdut.xvaractor.vgb
save xdut.xbias.grepp xdut.xbias.grepn
save xdut.xbuffer.gate_p xdut.xbuffer.mid_p xdut.xbuffer.gate_n xdut.xbuffer.mid_n
save outp outn

alterparam code = 0

* settings in the order sw1 sw2 sw3, each at both tuning ends
let case = 0
while case lt 16
  let setting = floor(case/2)
  let s1 = floor(setting/4)
  let s2 = floor(setting/2) - 2*floor(setting/4)
  let s3 = setting - 2*floor(setting/2)
  let vt = 0.15 + (case - 2*setting)*(vddc - 0.3)
  alterparam sw1_on = $&s1
  alterparam sw2_on = $&s2
  alterparam sw3_on = $&s3
  alterparam vtune_v = $&vt
  reset

  tran 5p 15n 0 5p
  let from = 6n
  let win = time ge from

* ----------------------------------------------------------------------------
* sg13_lv terminal pairs
* ----------------------------------------------------------------------------
  let tp = v(tp)
  let tn = v(tn)
  let vd = v(vdd)
  let lv = vector(41)

  * core pair
  let lv[0]  = vecmax(win*abs(tp - tn))
  let lv[1]  = vecmax(win*abs(tp - vd))
  let lv[2]  = vecmax(win*abs(tn - vd))
  let lv[3]  = vecmax(win*abs(tp))
  let lv[4]  = vecmax(win*abs(tn))
  let lv[5]  = vecmax(win*abs(v(xdut.xcore.xxcore_gn1)))
  let lv[6]  = vecmax(win*abs(v(xdut.xcore.xxcore_gn2)))
  let lv[7]  = vecmax(win*abs(v(xdut.xcore.xxcore_gn1) - tp))
  let lv[8]  = vecmax(win*abs(v(xdut.xcore.xxcore_gn2) - tn))

  * bank switches and plate pull-downs
  let lv[9]  = vecmax(win*abs(v(xdut.xcore.xbank_g0) - v(xdut.xcore.xbank_a0)))
  let lv[10] = vecmax(win*abs(v(xdut.xcore.xbank_g0) - v(xdut.xcore.xbank_b0p)))
  let lv[11] = vecmax(win*abs(v(xdut.xcore.xbank_a0) - v(xdut.xcore.xbank_b0p)))
  let lv[12] = vecmax(win*abs(v(xdut.xcore.xbank_a0)))
  let lv[13] = vecmax(win*abs(v(xdut.xcore.xbank_b0p)))
  let lv[14] = vecmax(win*abs(v(xdut.xcore.xbank_g1) - v(xdut.xcore.xbank_a1)))
  let lv[15] = vecmax(win*abs(v(xdut.xcore.xbank_g1) - v(xdut.xcore.xbank_b1p)))
  let lv[16] = vecmax(win*abs(v(xdut.xcore.xbank_a1) - v(xdut.xcore.xbank_b1p)))
  let lv[17] = vecmax(win*abs(v(xdut.xcore.xbank_a1)))
  let lv[18] = vecmax(win*abs(v(xdut.xcore.xbank_b1p)))
  let lv[19] = vecmax(win*abs(v(xdut.xcore.xbank_g2) - v(xdut.xcore.xbank_a2)))
  let lv[20] = vecmax(win*abs(v(xdut.xcore.xbank_g2) - v(xdut.xcore.xbank_b2p)))
  let lv[21] = vecmax(win*abs(v(xdut.xcore.xbank_a2) - v(xdut.xcore.xbank_b2p)))
  let lv[22] = vecmax(win*abs(v(xdut.xcore.xbank_a2)))
  let lv[23] = vecmax(win*abs(v(xdut.xcore.xbank_b2p)))

  * varactor gates to their channel on vtune
  let lv[24] = vecmax(win*abs(v(xdut.xvaractor.gp) - v(vtune)))
  let lv[25] = vecmax(win*abs(v(xdut.xvaractor.gn) - v(vtune)))

  * replica
  let lv[26] = vecmax(win*abs(v(xdut.xbias.grepp)))
  let lv[27] = vecmax(win*abs(v(xdut.xbias.grepn)))
  let lv[28] = vecmax(win*abs(v(xdut.xbias.grepp) - v(xdut.vbn)))
  let lv[29] = vecmax(win*abs(v(xdut.xbias.grepn) - v(xdut.vbn)))

  * buffer stages
  let lv[30] = vecmax(win*abs(v(xdut.xbuffer.gate_p)))
  let lv[31] = vecmax(win*abs(v(xdut.xbuffer.gate_p) - vd))
  let lv[32] = vecmax(win*abs(v(xdut.xbuffer.gate_p) - v(xdut.xbuffer.mid_p)))
  let lv[33] = vecmax(win*abs(v(xdut.xbuffer.gate_n)))
  let lv[34] = vecmax(win*abs(v(xdut.xbuffer.gate_n) - vd))
  let lv[35] = vecmax(win*abs(v(xdut.xbuffer.gate_n) - v(xdut.xbuffer.mid_n)))
  let lv[36] = vecmax(win*abs(v(xdut.xbuffer.mid_p) - v(outp)))
  let lv[37] = vecmax(win*abs(v(xdut.xbuffer.mid_n) - v(outn)))
  let lv[38] = vecmax(win*abs(vd))
  let lv[39] = vecmax(win*abs(v(xdut.vbn)))
  let lv[40] = vecmax(win*abs(vd - v(xdut.xvaractor.vgb)))

* ----------------------------------------------------------------------------
* sg13_hv gate to channel
* ----------------------------------------------------------------------------
  let hv = vector(6)
  let hv[0] = vecmax(win*abs(v(xdut.xcore.xtswitch_g1) - tp))
  let hv[1] = vecmax(win*abs(v(xdut.xcore.xtswitch_g1) - v(t3)))
  let hv[2] = vecmax(win*abs(v(xdut.xcore.xtswitch_g2) - v(t2)))
  let hv[3] = vecmax(win*abs(v(xdut.xcore.xtswitch_g2) - tn))
  let hv[4] = vecmax(win*abs(v(xdut.xcore.xtswitch_g3) - v(t2)))
  let hv[5] = vecmax(win*abs(v(xdut.xcore.xtswitch_g3) - v(t3)))

  let lv_max = vecmax(lv)
  let hv_max = vecmax(hv)
  let worst_pair = 0
  let k = 0
  while k lt 41
    if lv[k] = lv_max
      let worst_pair = k
    end
    let k = k + 1
  end
  let swing = vecmax(win*(tp - tn)) - vecmin(win*(tp - tn) + 10*(1 - win))
  echo "setting $&s1$&s2$&s3 at vtune $&vt V: tank $&swing Vpp, worst sg13_lv pair $&worst_pair"
  echo "v_lv_max_v = $&lv_max"
  echo "v_hv_gate_max_v = $&hv_max"
  destroy all
  let case = case + 1
end

* ----------------------------------------------------------------------------
* Power-up in the documented order
* ----------------------------------------------------------------------------
* vdd ramps over 10 ns with en low, en rises at 12 ns and the switch pins
* rise to vhv from 15 ns, in each mode setting. The switch gates are held
* from the start of the run, since the stress of a late vhv is the point.
alterparam vtune_v = 0.15
alterparam vdd_ns = 10
alterparam en_ns = 12
alterparam vhv_ns = 15
let mode = 0
while mode lt 4
  if mode = 0
    alterparam sw1_on = 0
    alterparam sw2_on = 0
    alterparam sw3_on = 1
  end
  if mode = 1
    alterparam sw1_on = 0
    alterparam sw2_on = 1
    alterparam sw3_on = 1
  end
  if mode = 2
    alterparam sw1_on = 1
    alterparam sw2_on = 0
    alterparam sw3_on = 1
  end
  if mode = 3
    alterparam sw1_on = 1
    alterparam sw2_on = 1
    alterparam sw3_on = 0
  end
  reset
  tran 5p 35n 0 10p
  let tp = v(tp)
  let tn = v(tn)
  let hv = vector(6)
  let hv[0] = vecmax(abs(v(xdut.xcore.xtswitch_g1) - tp))
  let hv[1] = vecmax(abs(v(xdut.xcore.xtswitch_g1) - v(t3)))
  let hv[2] = vecmax(abs(v(xdut.xcore.xtswitch_g2) - v(t2)))
  let hv[3] = vecmax(abs(v(xdut.xcore.xtswitch_g2) - tn))
  let hv[4] = vecmax(abs(v(xdut.xcore.xtswitch_g3) - v(t2)))
  let hv[5] = vecmax(abs(v(xdut.xcore.xtswitch_g3) - v(t3)))
  let hv_max = vecmax(hv)
  let swing = vecmax(tp - tn) - vecmin(tp - tn)
  echo "power-up, mode setting $&mode: tank $&swing Vpp at most"
  echo "v_hv_gate_max_v = $&hv_max"
  destroy all
  let mode = mode + 1
end
.endc
.end
