deck test: top
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include sub/chip.spice

.param vdd=1.8
Vdd vdd 0 {vdd}
Xchip vdd 0 out chip
.tran 1u 10u
.end
