# A deliberate bad case: a time exponent above 1.

[mission]
process = "tt"
core = 1.80
io = 3.30
temp = 85.0
toggled = "OUT"
period_ns = 20.0
transition_ns = 0.5
loaded = "PAD"
load_pf = 5.0
mode = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
steps = [1.0, 3.0]

[model.sky130_fd_pr__nfet_g5v0d10v5]
vth_a = 0.040
vth_n = 0.45
id_a = 0.080
id_n = 0.40
m = 3.0
reference_vgs = 0.9
reference_vds = 3.3
duty = 0.5
supply = "io"

[model.sky130_fd_pr__pfet_g5v0d10v5]
vth_a = 0.020
vth_n = 1.45
id_a = 0.040
id_n = 0.40
m = 3.0
reference_vgs = 1.0
reference_vds = 3.3
duty = 0.5
supply = "io"

[model.sky130_fd_pr__nfet_05v0_nvt]
vth_a = 0.020
vth_n = 0.45
id_a = 0.040
id_n = 0.40
m = 3.0
reference_vgs = 0.3
reference_vds = 3.3
duty = 0.5
supply = "io"

[model.sky130_fd_pr__nfet_01v8]
vth_a = 0.020
vth_n = 0.45
id_a = 0.040
id_n = 0.40
m = 3.0
reference_vgs = 0.8
reference_vds = 1.8
duty = 0.5
supply = "core"

[model.sky130_fd_pr__nfet_01v8_lvt]
vth_a = 0.020
vth_n = 0.45
id_a = 0.040
id_n = 0.40
m = 3.0
reference_vgs = 0.6
reference_vds = 1.8
duty = 0.5
supply = "core"

[model.sky130_fd_pr__pfet_01v8]
vth_a = 0.010
vth_n = 0.45
id_a = 0.020
id_n = 0.40
m = 3.0
reference_vgs = 0.6
reference_vds = 1.8
duty = 0.5
supply = "core"

[model.sky130_fd_pr__pfet_01v8_hvt]
vth_a = 0.010
vth_n = 0.45
id_a = 0.020
id_n = 0.40
m = 3.0
reference_vgs = 0.9
reference_vds = 1.8
duty = 0.5
supply = "core"
