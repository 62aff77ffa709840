* logic
.subckt logic vdd vss out
acore [clk] [out_d] balf_logic
.model balf_logic d_cosim simulation="ivlng" sim_args=["$ROOT/tests/cases/deck/logic.vvp"]
.ends logic
