* ============================================================================
* coverage_macro.sp  Top of the band alone, whole macro drawn
* ============================================================================
* The coverage deck run for its one top-of-band case (parallel mode, code 0,
* least varactor capacitance), with every block inside the extracted macro,
* so the fixture's wire estimates are set to zero.

.control
set top_only
alterparam wires = 0
.endc

.include $ROOT/benches/coverage.sp
