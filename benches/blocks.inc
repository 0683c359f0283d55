* ==============================================================================
* blocks.inc : every analog block, parents and leaves
* ==============================================================================

* signoff replaces the listed leaves with their own netlists, extracted where
* drawn, and ngspice keeps the first definition of a subcircuit, so the model
* bench's netlist comes ahead of this file.

.include $ROOT/analog/ref_legs.sp
.include $ROOT/analog/ref_control.sp
.include $ROOT/analog/ref_core.sp
.include $ROOT/analog/trim_array.sp
.include $ROOT/analog/trim_switch.sp
.include $ROOT/analog/trim_dac.sp
.include $ROOT/analog/bank_mirror.sp
.include $ROOT/analog/bank_control.sp
.include $ROOT/analog/bank.sp
.include $ROOT/analog/comparator_core.sp
.include $ROOT/analog/comparator_logic.sp
.include $ROOT/analog/comparator.sp
.include $ROOT/analog/por.sp
.include $ROOT/analog/iface_inv.sp
.include $ROOT/analog/selbias.sp
