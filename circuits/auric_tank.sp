* ============================================================================
* auric_tank.sp  Top level of the switched-transformer VCO
* ============================================================================

.subckt auric_tank vdd vss iref en sw1 sw2 sw3 b2 b1 b0 vtune outp outn

* drawn core and transformer
xcore         tp  tn  t2  t3  vbn  sw1  sw2  sw3  b0  b1  b2  vdd  vss  core
xtransformer  tp  t2  t3  tn  transformer

* bias and tuning
xbias         iref  en  tp  tn  vbn  vbn  vdd  vss  bias
xvaractor     tp  tn  vtune  vss  varactor

* output
xbuffer       tp  tn  outp  outn  en  vdd  vss  buffer

* estimated wiring
* The tank runs on TopMetal1 and TopMetal2 between blocks about 100 um apart.
* Plain capacitors stand for these parasitics, which are not kit devices.
cwtp    tp   vss  100f
cwtn    tn   vss  100f
cwtank  tp   tn   10f
cwt2    t2   vss  20f
cwt3    t3   vss  20f
cwvbn   vbn  vss  20f

.ends auric_tank
