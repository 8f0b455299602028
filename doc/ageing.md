# Hot-carrier ageing

We age the pad by giving every transistor a DC source in series with its gate, whose value is the gate shift that hot-carrier stress has caused by the target age. An aged node of the grid is characterised on such a netlist, and signoff simulates an aged view on a netlist aged to exactly the view's age. The method follows the empirical power law and the quasi-static stress integral of "Hot-Carrier Reliability Evaluation for CMOS Devices and Circuits" (sections 1.1.3 and 4.5), and the conversion of the drain-current loss into a gate shift through gm, applied as a series gate source with a stepped, self-consistent stress, of "Prediction of Circuit Degradation with Transient BTI and HC Simulations" (section 2).

## Input

The ageing input is a TOML file (`tests/cases/ageing/ci.toml` for CI). Nothing in it is read from the kit. For each device model of the pad it gives:

| Key | Meaning |
|---|---|
| `vth_a`, `vth_n` | threshold shift dVth = A (D t)^n, in volts, with A the shift after one year at the DC reference stress |
| `id_a`, `id_n` | relative drain-current loss dId/Id = A (D t)^n, the total measured loss, which already holds the threshold shift's part |
| `m` | field exponent of the stress integral |
| `reference_vgs`, `reference_vds` | the DC reference stress at which A and n hold, as magnitudes |
| `duty` | share of life that the pad switches |
| `supply` | `core` or `io`: the supply at which the device's Id0 and gm0 are taken |

The mission profile gives the process, the core and I/O supplies, the temperature, the pin that toggles with its period and input transition, the loaded pin and its capacitor, the pad's mode (a `when` of its pins) and the intermediate ages at which the stress is run again. A model of the pad that the file lacks, a value outside its range or a file that does not parse stops `age` with the model's name or the parser's line before anything is written. The CI file's figures are chosen for the tests and the aged view's checks, within the ranges that the literature reports (time exponents of 0.4 to 0.5, field exponent near 3), and are not measured on silicon.

## Steps

| Step | What is done |
|---|---|
| Reference stress | one operating point of a copy of each distinct device (model and every card parameter) at the reference bias, giving Id_ref and Isub_ref |
| Fresh drive | one operating point of the same copies at \|Vgs\| = \|Vds\| = the device's supply, giving Id0 and gm0 |
| Stress run | one transient of the pad at the mission profile, two periods to settle and one more whose samples of `id` and `isub` of every transistor are written to an ASCII rawfile |
| Duty weighting | per device, D = duty x (mean over the period of \|Id\|^(1-m) \|Isub\|^m) / (\|Id_ref\|^(1-m) \|Isub_ref\|^m), the mean by the trapezoid rule on ngspice's own time points |
| Accumulation | each device adds D x (the step's age less the one before) to its stress product, never dividing by D |
| Shifts | dVth = A_vth S^n_vth, loss = A_id S^n_id, dVg = loss x Id0 / gm0, and dV = max(dVth, dVg) |
| Aged netlist | `V<device>.ageing` in series with every gate whose dV is above 0: V(gate) - V(inner gate) = dV for an nfet, the opposite for a pfet, so that each source reduces its device's drive; a device with dV = 0 keeps its gate, since its source would be a short (on the pad, 629 of 1009 sources were 0 V at 5 years and doubled signoff's transient time for the same waveform within 0.001 percent, zero-sources-1) |

The ages of the mission's steps below the target, then the target, are reached in turn, and the stress run of each step takes the netlist aged to the step before. When several ages are asked for at once (a view's aged nodes and its own age), each keeps its own chain, and the steps that two chains share run once: with `tests/cases/ageing/held_out.toml` (one step at 5 years) the netlist aged to 5 years is the first step of the one aged to 10 years, so CI's aged view costs two stress runs. A loss of 100 percent or more stops the run with the device's name, since no gate shift of the linear conversion stands for it (a probe input with six times ci.toml's A gave 104 percent, doc/results.md, age-input-1). A sample whose \|Id\| lies below 1e-12 A or whose \|Isub\| lies below 1e-18 A for each square of the device (m x W/L) counts as no stress, so idle devices and MOS capacitors get D = 0 rather than 0^(1-m) x 0^m. A model whose Isub is zero at every sample is named in the report. A non-finite or negative stress or shift stops the run with the device's name.

With a field exponent near 3 the stress rate is largest well below the gate bias of the largest Isub: on the kit's models at 85 C and |Vds| at the supply it peaks at |Vgs| of 0.3 to 1.0 V, where at |Vgs| = |Vds| = 3.3 V it is 4e4 times smaller for the nfet_g5v0d10v5 and 5e10 times for the pfet (stress-peak-1). A reference at |Vgs| = |Vds| would then give D far above 1 and gate shifts of volts, which a first run on the pad did, so CI's input takes the reference at the peak.

The gate source is the larger of the two terms, never their sum, because the measured loss already contains the threshold shift's effect on the current. The loss is turned into a gate shift at \|Vgs\| = \|Vds\| = the device's supply, the bias of the loss measurement, so a device at a lower gate drive sees a smaller effective loss.

## Limits of the method

The quasi-static approximation takes the AC damage as the sum of DC damage over short slices. "Hot-Carrier Reliability Evaluation for CMOS Devices and Circuits" (section 4.5) found it inaccurate at high frequencies, where the time exponent of AC degradation differed from the DC one (about 0.3 against 0.5 in saturation), so a view's age is only as good as the input's exponents for the pad's switching. The pfet uses the same Id and Isub integral as the nfet, where that work describes pfet damage by the gate current (section 1.1.3), and the pfet's own A and n in the input carry the difference. Every device's Id0 and gm0 are taken at 25 C in the device check and at the mission's temperature in `age`.

## Commands

`ark-derate age --input FILE --age Y --corner NAME [--netlist schematic|extracted]` writes `build/netlist/NAME.sp`, the netlist aged to Y years, with `NAME.ageing.md` (the ten largest gate sources) and `NAME.ageing.json` (every device's D of each step, stress product and shifts) beside it. The stress runs go to `build/ageing/NAME/`. `derate --ageing FILE` and `run --held-out` with an aged view run the same ageing for every age they need (stress runs in `build/ageing/<netlist>_<input hash>/`), writing the nodes' netlists to `build/netlist/aged/<netlist>_<age>y_<input hash>.sp` and the view's own to `build/netlist/<corner>.sp` with its report, before any aged node runs. The ageing is the one writer of an aged corner netlist: `derate` keeps an equal file there and refuses a different one, the fresh netlist included.

## Aged views

Age is a fourth axis of the grid. A node at age Y above 0 is characterised on the netlist aged to Y, under Sparse, and its points' keys hold that netlist's contents, so another ageing input rebuilds the aged nodes and never a fresh one. Between age nodes an entry is interpolated linearly in t^n, with n the `nfet_g5v0d10v5` threshold exponent of the input (0.45 in CI's), because the output driver's nfets dominate the drive loss; beyond the last age node the last interval is extended in the same variable and the view is marked extrapolated. CI's aged view, tt 80 C 1.80/3.30 V at 5 years, lies between the CI grid's 65 and 100 C and 0 and 10 years and off the default grid's lists; signoff judges it on the netlist aged to exactly 5 years.

## Checks

| Check | Where |
|---|---|
| One nfet_g5v0d10v5 and one pfet_g5v0d10v5 with their gate sources against the hand calculation of dV, each term alone and both, within 1 mV; where the loss term governs, the simulated loss at the supply against the input's figure within 5 percent | `cargo test -p ageing --test device_check` |
| The larger term stands in either order, each term alone, a bad stress or device figure fails with the device's name | `ageing::shift` tests |
| Idle devices and MOS capacitors give no stress, the floors just below and above, the mean against a hand value, duty 0, garbled samples | `ageing::stress` tests |
| Every gate gets a source that reduces drive, read back signed; a missing, stray or negative shift fails | `ageing::netlist` tests |
| The CI input covers the pad's seven device models; a missing model, a negative A, an exponent out of range and a garbled file each fail with their own message, and `age` writes nothing | `cargo test -p ageing --test input_cases`, `lib_cli` |
| A writer that flips the sign of every gate source must fail the device check | `[[fault]]` `ageing_sign_flip` of `signoff/gpiov2_derated.toml` |
| The writer's own test: for a fixed shift map on a stand-in chain of two inverters every gate source equals its dV with its sign, and the aged chain's delays rise in ngspice | `cargo test -p ageing --test writer_check` |
| A writer that drops every shift (writes each gate source as 0 V) must fail the writer's own test | `[[fault]]` `ageing_drops_shifts` of `signoff/gpiov2_derated.toml` |
| The aged view's `OUT` to `PAD` delays at least 5 percent above a fresh view's at the same point from the same store, and no `OUT` or `OE_N` to `PAD` delay below it | `ark-derate aged-check` in CI |
