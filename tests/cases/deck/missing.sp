deck test: missing include
.include sub/chip.spice
.include cells/nowhere.spice
.end
