# Hot-carrier ageing input of the held-out aged view of CI (tests/cases/held_out.toml). The
# figures are not measured on silicon and are not read from the kit: they are chosen so that
# the aged view's checks have something to find. They are those of tests/cases/ageing/ci.toml
# with every A five times larger, because ci.toml moved OUT to PAD by only 1.8 to 2.3 percent
# at 10 years (doc/results.md, age-pad-1), below the 5 percent that the aged-shift check asks
# at 5 years; the exponents, references, duties and mission are ci.toml's. Four and six times
# ci.toml's A moved OUT to PAD by 8.1 to 8.4 and 14.1 to 14.5 percent at 5 years at tt 100 C
# 1.80/3.30 V, 0.01 ns and 2.4 pF, and six times gave a predriver pfet a current loss above 100
# percent, which the shift refuses (doc/results.md, age-input-1).
#
# Ages are reached through one stress run at 5 years: the netlist aged to 5 years (the aged
# view's own) is the first step of the one aged to 10 years (the CI grid's age node), so the
# two stress runs of CI run once each.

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
steps = [5.0]

[model.sky130_fd_pr__nfet_g5v0d10v5]
vth_a = 0.200
vth_n = 0.45
id_a = 0.400
id_n = 0.40
m = 3.0
reference_vgs = 0.9
reference_vds = 3.3
duty = 0.5
supply = "io"

[model.sky130_fd_pr__pfet_g5v0d10v5]
vth_a = 0.100
vth_n = 0.45
id_a = 0.200
id_n = 0.40
m = 3.0
reference_vgs = 1.0
reference_vds = 3.3
duty = 0.5
supply = "io"

[model.sky130_fd_pr__nfet_05v0_nvt]
vth_a = 0.100
vth_n = 0.45
id_a = 0.200
id_n = 0.40
m = 3.0
reference_vgs = 0.3
reference_vds = 3.3
duty = 0.5
supply = "io"

[model.sky130_fd_pr__nfet_01v8]
vth_a = 0.100
vth_n = 0.45
id_a = 0.200
id_n = 0.40
m = 3.0
reference_vgs = 0.8
reference_vds = 1.8
duty = 0.5
supply = "core"

[model.sky130_fd_pr__nfet_01v8_lvt]
vth_a = 0.100
vth_n = 0.45
id_a = 0.200
id_n = 0.40
m = 3.0
reference_vgs = 0.6
reference_vds = 1.8
duty = 0.5
supply = "core"

[model.sky130_fd_pr__pfet_01v8]
vth_a = 0.050
vth_n = 0.45
id_a = 0.100
id_n = 0.40
m = 3.0
reference_vgs = 0.6
reference_vds = 1.8
duty = 0.5
supply = "core"

[model.sky130_fd_pr__pfet_01v8_hvt]
vth_a = 0.050
vth_n = 0.45
id_a = 0.100
id_n = 0.40
m = 3.0
reference_vgs = 0.9
reference_vds = 1.8
duty = 0.5
supply = "core"
