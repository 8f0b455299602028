bound_pct = 25

[[wider]]
class = "OUT:PAD:combinational"
bound_pct = 50
reason = "test case at the ceiling of twice the plain bound"
