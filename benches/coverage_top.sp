* ============================================================================
* coverage_top.sp  Top of the band alone, parallel mode, code 0
* ============================================================================
* The coverage deck run for its one top-of-band case, for the drawn core,
* whose extracted netlist simulates several times slower. The blocks around
* the core are not drawn, so their schematics are included here.

.control
set top_only
.endc

.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/varactor.sp
.include $ROOT/circuits/buffer.sp
.include $ROOT/benches/coverage.sp
