bound_pct = 25

[[wider]]
class = "OUT:PAD:combinational"
bound_pct = 51
reason = "test case just past twice the plain bound"
