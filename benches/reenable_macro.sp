* ============================================================================
* reenable_macro.sp  Enable again after a short disable, whole macro drawn
* ============================================================================
* The reenable deck with every block inside the extracted macro, so the
* fixture's wire estimates are set to zero.

.control
alterparam wires = 0
.endc

.include $ROOT/benches/reenable.sp
