* ============================================================================
* coverage_macro.sp  Top of the band alone, whole macro drawn
* ============================================================================
* The coverage deck run for its one top-of-band case (parallel mode, code 0,
* least varactor capacitance), with every block inside the extracted macro.

.control
set top_only
.endc

.include $ROOT/benches/coverage.sp
