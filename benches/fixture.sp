* ============================================================================
* fixture.sp  Sources and loads around auric_tank
* ============================================================================
* Included by the benches, never run alone. A bench sets the mode, code,
* tuning and enable through the parameters below, with alterparam and reset.

.include $ROOT/circuits/transformer.sp
.include $ROOT/circuits/auric_tank.sp

.param sw1_on  = 0
.param sw2_on  = 1
.param sw3_on  = 1
.param code    = 4
.param vtune_v = {vdd/2}
.param en_ns   = 0
.param kick_a  = 0.5m
.param vdd_ns  = 0
.param vhv_ns  = 0
.param wires   = 1

* supplies; vdd_ns > 0 ramps vdd from zero over that time
vsupply  vsupply  0        pwl(0 {vdd_ns > 0 ? 0 : vdd} {max(vdd_ns,0.1)*1n} {vdd})
rsupply  vsupply  vdd      0.1
vhvsrc   vhvsrc   0        {vhv}

* static pins, 1 kohm source impedance; vhv_ns > 0 raises them at that time
rsw1     sw1src   sw1      1k
rsw2     sw2src   sw2      1k
rsw3     sw3src   sw3      1k
vsw1     sw1src   0        pwl(0 {vhv_ns > 0 ? 0 : sw1_on*vhv} {max(vhv_ns,0.1)*1n} {vhv_ns > 0 ? 0 : sw1_on*vhv} {max(vhv_ns,0.1)*1n+2n} {sw1_on*vhv})
vsw2     sw2src   0        pwl(0 {vhv_ns > 0 ? 0 : sw2_on*vhv} {max(vhv_ns,0.1)*1n} {vhv_ns > 0 ? 0 : sw2_on*vhv} {max(vhv_ns,0.1)*1n+2n} {sw2_on*vhv})
vsw3     sw3src   0        pwl(0 {vhv_ns > 0 ? 0 : sw3_on*vhv} {max(vhv_ns,0.1)*1n} {vhv_ns > 0 ? 0 : sw3_on*vhv} {max(vhv_ns,0.1)*1n+2n} {sw3_on*vhv})
rb0      b0src    b0       1k
rb1      b1src    b1       1k
rb2      b2src    b2       1k
vb0      b0src    0        {vdd*(code-2*floor(code/2))}
vb1      b1src    0        {vdd*(floor(code/2)-2*floor(code/4))}
vb2      b2src    0        {vdd*floor(code/4)}
rvtune   vtunesrc vtune    10k
vvtune   vtunesrc 0        {vtune_v}

* enable, 100 ps edges through 1 kohm; en_ns = 0 starts enabled. en_off_ns
* > 0 takes en low at that time and en_back_ns raises it again.
.param en_off_ns  = 0
.param en_back_ns = 0
ren      ensrc    en       1k
ven      ensrc    0        pwl(0 {en_ns > 0 ? 0 : vdd} {max(en_ns,0.1)*1n} {en_ns > 0 ? 0 : vdd} {max(en_ns,0.1)*1n+100p} {vdd}
+                              {en_off_ns > 0 ? en_off_ns*1n : 1} {vdd} {en_off_ns > 0 ? en_off_ns*1n+100p : 1.1} {en_off_ns > 0 ? 0 : vdd}
+                              {en_off_ns > 0 ? en_back_ns*1n : 1.2} {en_off_ns > 0 ? 0 : vdd} {en_off_ns > 0 ? en_back_ns*1n+100p : 1.3} {vdd})

* reference current, 1 Mohm output resistance
virefsup irefsup  0        {vdd}
iiref    irefsup  iref     50u
rirefout irefsup  iref     1meg

xdut vdd 0 iref en sw1 sw2 sw3 b2 b1 b0 vtune outp outn tp t2 t3 tn auric_tank

* transformer at the tank ports
xtransformer  tp  t2  t3  tn  transformer

* estimated wiring
* The oscillator configuration simulates the bias, varactor and buffer as
* schematics, so the straps that join them to the core in the drawn macro
* stand here as plain capacitors: the tank straps on TopMetal2 (about 22 fF
* a node at 13 aF/um2 and 40 aF/um of fringe, rounded up to 30 fF), the
* varactor coupling-cap plates over substrate (7.8 aF/um2 and 53 aF/um of
* edge on a 77.4 um side) and vbn. The macro's own extraction replaces them
* once the oscillator benches simulate it; a bench of the drawn macro sets
* wires = 0.
cwtp     tp        0        {wires*30f}
cwtn     tn        0        {wires*30f}
cwtank   tp        tn       {wires*10f}
cwt2     t2        0        {wires*20f}
cwt3     t3        0        {wires*20f}
cwvbn    xdut.vbn  0        {wires*20f}
cplatep  tp        0        {wires*(7.8e-6*77.4u*77.4u + 53e-12*4*77.4u)}
cplaten  tn        0        {wires*(7.8e-6*77.4u*77.4u + 53e-12*4*77.4u)}

* divider inputs and their wire
cloadp   outp     0        20f
cloadn   outn     0        20f

* differential kick across the tank
ikick    tn  tp  pulse(0 {kick_a} 50p 20p 20p 100p 1)

.option method=gear reltol=1e-4
