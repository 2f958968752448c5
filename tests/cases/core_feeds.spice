* core_feeds.spice  Two feed resistors in a cut-down core netlist
.subckt core tp tn t2 t3 vbn sw1 sw2 sw3 b0 b1 b2 vdd vss
X2 tp xxcore_gn1 vss vss sg13_lv_nmos w=2u l=0.13u m=52
X38 xbank_d1 xbank_a1 vss rppd l=12u w=0.5u b=7
X328 xxcore_gn1 vbn vss rppd l=3.5u w=2u b=0
X391 vbn xxcore_gn2 vss rppd l=3.5u w=2u b=0
.ends core
.subckt bias iref en tp tn vbn vfb vdd vss
xr1 vbn xxcore_gn1 vss rppd w=2u l=3.5u b=0
.ends bias
