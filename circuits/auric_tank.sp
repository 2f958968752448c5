* ============================================================================
* auric_tank.sp  Top level of the switched-transformer VCO
* ============================================================================

.subckt auric_tank vdd vss iref en sw1 sw2 sw3 b2 b1 b0 vtune outp outn tp t2 t3 tn
.param ccside = 77.4u

* drawn core; the transformer joins tp, t2, t3 and tn outside
xcore         tp  tn  t2  t3  vbn  sw1  sw2  sw3  b0  b1  b2  vdd  vss  core

* bias and tuning
xbias         iref  en  tp  tn  vbn  vbn  vdd  vss  bias
xvaractor     tp  tn  vtune  vdd  vss  varactor

* output
xbuffer       tp  tn  outp  outn  en  vdd  vss  buffer

* estimated wiring
* These stand for the straps between the drawn core and the bias, varactor
* and buffer, which are not drawn yet. The macro's extraction replaces them.
* The tank leaves the core on TopMetal2, 5 um wide and about 150 um to the
* varactor, buffer and bias. At 13 aF/um2 to TopMetal1 (the process
* specification, section 2.17, taken as the worst plane below) and about
* 40 aF/um of fringe a side, that is about 22 fF a node, rounded up to 30 fF.
* Plain capacitors stand for these parasitics, which are not kit devices.
cwtp    tp   vss  30f
cwtn    tn   vss  30f
cwtank  tp   tn   10f
cwt2    t2   vss  20f
cwt3    t3   vss  20f
cwvbn   vbn  vss  20f

* varactor coupling-cap plates
* The bottom plate of XCP and XCN sits on the tank node over substrate. At
* the extraction rules' 7.8 aF/um2 (the highest corner) and 53 aF/um of edge,
* a side of ccside carries the capacitance below.
cplatep tp   vss  {7.8e-6*ccside*ccside + 53e-12*4*ccside}
cplaten tn   vss  {7.8e-6*ccside*ccside + 53e-12*4*ccside}

.ends auric_tank
