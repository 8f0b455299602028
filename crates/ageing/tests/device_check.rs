//! The ageing device check: one nfet_g5v0d10v5 and one pfet_g5v0d10v5 at w = 5 um,
//! l = 0.5 um with their series gate sources in ngspice, against the hand calculation of
//! dV = max(dVth, dVg) for a fixed stress product, each term alone with the other A set to 0
//! and both together, and, where the loss term governs, the simulated drain-current loss at
//! |Vgs| = |Vds| = 3.3 V against the input file's figure. Bounds 1 mV and 5 percent.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use ageing::input::{AgeingInput, ModelAgeing};
use ageing::netlist::{aged_netlist, read_shifts};
use ageing::run::{printed, run_deck};
use ageing::shift::shift;

const NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";
const PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";
const SUPPLY: f64 = 3.3;
/// Duty-weighted years at the DC reference stress.
const STRESS: f64 = 4.0;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn models() -> String {
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set"));
    spice::library::section(&pdk.join("sky130A/libs.tech/combined/sky130.lib.spice"), "tt").unwrap()
}

fn figures(model: &str) -> ModelAgeing {
    AgeingInput::load(&root().join("tests/cases/ageing/ci.toml")).unwrap().of(model).unwrap().clone()
}

/// A cell of one transistor, its gate on G and its drain on D.
fn cell(model: &str) -> String {
    format!(".SUBCKT check D G S\nXM D G S S {} w=5 l=0.5\n.ENDS check\n", model)
}

/// Id of the cell's transistor at |Vgs| = |Vds| = 3.3 V, with the cell read from `netlist`.
fn drain_current(model: &str, netlist: &str, folder: &Path) -> f64 {
    std::fs::create_dir_all(folder).unwrap();
    let file = folder.join("cell.sp");
    std::fs::write(&file, netlist).unwrap();
    let bias = if model == PFET { format!("VS S 0 DC {}\nVG G 0 DC 0\nVD D 0 DC 0", SUPPLY) } else { format!("VS S 0 DC 0\nVG G 0 DC {}\nVD D 0 DC {}", SUPPLY, SUPPLY) };
    let deck = format!(
        "* ageing device check\n{}\n.include {}\n.temp 25\n{}\nXC D G S check\n.control\nset num_threads=1\nop\nprint @m.xc.xm.m{}[id]\n.endc\n.end\n",
        models(),
        file.display(),
        bias,
        model
    );
    let text = run_deck(&folder.join("run"), &deck).unwrap();
    let values = printed(&text);
    values[&format!("@m.xc.xm.m{}[id]", model)].abs()
}

/// Id0 and gm0 of the fresh transistor by a deck of the test's own.
fn fresh_point(model: &str, folder: &Path) -> (f64, f64) {
    let bias = if model == PFET { format!("VS S 0 DC {}\nVG G 0 DC 0\nVD D 0 DC 0", SUPPLY) } else { format!("VS S 0 DC 0\nVG G 0 DC {}\nVD D 0 DC {}", SUPPLY, SUPPLY) };
    let deck = format!(
        "* fresh device\n{}\n.temp 25\n{}\nXM D G S S {} w=5 l=0.5\n.control\nset num_threads=1\nop\nprint @m.xm.m{}[id] @m.xm.m{}[gm]\n.endc\n.end\n",
        models(),
        bias,
        model,
        model,
        model
    );
    let values = printed(&run_deck(&folder.join("fresh"), &deck).unwrap());
    (values[&format!("@m.xm.m{}[id]", model)].abs(), values[&format!("@m.xm.m{}[gm]", model)].abs())
}

/// Writes the aged cell for `figures` and checks its gate source and its drive.
fn check(model: &str, figures: &ModelAgeing, case: &str) {
    let folder = std::env::temp_dir().join(format!("ark_device_check_{}_{}_{}", model, case, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let (id0, gm0) = fresh_point(model, &folder);

    // HAND CALCULATION
    let vth = figures.vth_a * STRESS.powf(figures.vth_n);
    let loss = figures.id_a * STRESS.powf(figures.id_n);
    let vg = loss * id0 / gm0;
    let hand = vth.max(vg);

    // THE WRITER'S GATE SOURCE
    let found = shift("XM", figures, STRESS, id0, gm0).unwrap();
    let shifts: BTreeMap<String, f64> = [("XM".to_string(), found.dv)].into_iter().collect();
    let aged = aged_netlist(&cell(model), "check", &shifts, "device check").unwrap();
    let written = read_shifts(&aged, "check").unwrap()["XM"];
    println!(
        "{} {}: dVth {:.2} mV, loss {:.3} percent, Id0 {:.4} mA, gm0 {:.4} mS, dVg {:.2} mV, hand dV {:.2} mV, written {:.2} mV",
        model,
        case,
        1e3 * vth,
        100.0 * loss,
        1e3 * id0,
        1e3 * gm0,
        1e3 * vg,
        1e3 * hand,
        1e3 * written
    );
    assert!((written - hand).abs() <= 1e-3, "{} {}: the gate source is {} V against the hand value {} V", model, case, written, hand);

    // ITS DRIVE IN NGSPICE
    let fresh = drain_current(model, &cell(model), &folder.join("fresh_cell"));
    let aged_id = drain_current(model, &aged, &folder.join("aged_cell"));
    let simulated = (fresh - aged_id) / fresh;
    println!("{} {}: Id {:.4} mA fresh, {:.4} mA aged, loss {:.3} percent", model, case, 1e3 * fresh, 1e3 * aged_id, 100.0 * simulated);
    assert!((fresh - id0).abs() <= 1e-9 * id0, "{} {}: the cell's fresh Id {} differs from the device's {}", model, case, fresh, id0);
    if hand > 0.0 {
        assert!(aged_id < fresh, "{} {}: the aged device drives {} A against {} A fresh", model, case, aged_id, fresh);
    }
    if vg >= vth && loss > 0.0 {
        assert!(
            (simulated - loss).abs() <= 0.05 * loss,
            "{} {}: the simulated loss {} misses the input file's {} by more than 5 percent",
            model,
            case,
            simulated,
            loss
        );
    }
    let _ = std::fs::remove_dir_all(&folder);
}

fn each_case(model: &str) {
    let both = figures(model);
    check(model, &ModelAgeing { id_a: 0.0, ..both.clone() }, "threshold_alone");
    check(model, &ModelAgeing { vth_a: 0.0, ..both.clone() }, "loss_alone");
    check(model, &both, "both");
}

#[test]
fn the_nfet_against_the_hand_calculation() {
    each_case(NFET);
}

#[test]
fn the_pfet_against_the_hand_calculation() {
    each_case(PFET);
}
