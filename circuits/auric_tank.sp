* ============================================================================
* auric_tank.sp  Top level of the switched-transformer VCO
* ============================================================================

.subckt auric_tank vdd vss iref en sw1 sw2 sw3 b2 b1 b0 vtune outp outn tp t2 t3 tn

* drawn core; the transformer joins tp, t2, t3 and tn outside
xcore         tp  tn  t2  t3  vbn  sw1  sw2  sw3  b0  b1  b2  vdd  vss  core

* bias and tuning
xbias         iref  en  tp  tn  vbn  vbn  vdd  vss  bias
xvaractor     tp  tn  vtune  vdd  vss  varactor

* output
xbuffer       tp  tn  outp  outn  en  vdd  vss  buffer

.ends auric_tank
