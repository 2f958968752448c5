* ============================================================================
* coverage_top.sp  Top of the band alone, parallel mode, code 0
* ============================================================================
* The coverage deck run for its one top-of-band case, for the drawn core,
* whose extracted netlist simulates several times slower.

.control
set top_only
.endc

.include $ROOT/benches/coverage.sp
