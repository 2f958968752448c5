* ============================================================================
* core.sp  Drawn core: cross-coupled pair, tank switches, bank
* ============================================================================

.subckt core tp tn t2 t3 vbn sw1 sw2 sw3 b0 b1 b2 vdd vss

xxcore    tp  tn  vbn  vdd  vss          xcore
xtswitch  tp  t2  t3   tn   sw1 sw2 sw3 vss  tswitch
xbank     tp  tn  b0   b1   b2  vdd vss  bank

.ends core
