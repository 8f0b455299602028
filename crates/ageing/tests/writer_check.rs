use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use ageing::netlist::aged_netlist;
use ageing::run::{printed, run_deck};
use spice::extract::spice_number;

/// Two inverters in a chain, one card written over two lines.
const CELL: &str = "\
* stand-in for the writer check
.SUBCKT chain A Y VDD VSS
Xstage1.XN M A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
Xstage1.XP M A VDD VDD sky130_fd_pr__pfet_g5v0d10v5
+ w=4 l=0.5
Cmid M VSS 5f
Xstage2.XN Y M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
Xstage2.XP Y M VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
.ENDS chain
";

/// Gate shifts in volts.
const SHIFTS: [(&str, f64); 4] = [("Xstage1.XN", 0.20), ("Xstage1.XP", 0.16), ("Xstage2.XN", 0.12), ("Xstage2.XP", 0.24)];

/// Smallest rise of either delay that counts as aged.
const MARGIN: f64 = 0.03;

fn shifts() -> BTreeMap<String, f64> {
    SHIFTS.iter().map(|(name, dv)| (name.to_string(), *dv)).collect()
}

fn aged() -> String {
    aged_netlist(CELL, "chain", &shifts(), "writer check").unwrap()
}

/// Every card with continuation lines joined, comments left out.
fn cards(text: &str) -> Vec<Vec<String>> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with('*')) {
        match line.strip_prefix('+') {
            Some(rest) => {
                let last = lines.last_mut().expect("a continuation line with no card before it");
                last.push(' ');
                last.push_str(rest);
            }
            None => lines.push(line.to_string()),
        }
    }
    lines.iter().map(|line| line.split_whitespace().map(str::to_string).collect()).collect()
}

fn same(one: &[String], other: &[String]) -> bool {
    one.len() == other.len() && one.iter().zip(other).all(|(a, b)| a.eq_ignore_ascii_case(b))
}

fn models() -> String {
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set"));
    spice::library::section(&pdk.join("sky130A/libs.tech/combined/sky130.lib.spice"), "tt").unwrap()
}

/// The 50 percent delays of the chain from A to Y into 100 fF, rising and falling.
fn delays(netlist: &str, folder: &Path) -> (f64, f64) {
    std::fs::create_dir_all(folder).unwrap();
    let file = folder.join("chain.sp");
    std::fs::write(&file, netlist).unwrap();

    // No solver option is given, so ngspice 45 solves with Sparse 1.3, its default. KLU
    // fails on netlists with gate sources.
    let deck = format!(
        "* writer check transient\n{}\n.include {}\n.temp 25\nVDD vdd 0 DC 3.3\nVIN in 0 PULSE(0 3.3 0.2n 0.1n 0.1n 2n 5n)\nXC in out vdd 0 chain\nCL out 0 100f\n.control\ntran 1p 5n\nmeas tran rise_delay trig v(in) val=1.65 rise=1 targ v(out) val=1.65 rise=1\nmeas tran fall_delay trig v(in) val=1.65 fall=1 targ v(out) val=1.65 fall=1\nprint rise_delay fall_delay\n.endc\n.end\n",
        models(),
        file.display()
    );
    let text = run_deck(&folder.join("run"), &deck).unwrap();
    let values = printed(&text);
    let value = |name: &str| -> f64 {
        let found = *values.get(name).unwrap_or_else(|| panic!("ngspice printed no {} in {}", name, folder.display()));
        assert!(found.is_finite() && found > 0.0, "{} is {} s in {}", name, found, folder.display());
        found
    };
    (value("rise_delay"), value("fall_delay"))
}

#[test]
fn every_transistor_gets_one_gate_source_of_its_shift() {
    let aged = aged();
    let shifts = shifts();
    let fresh = cards(CELL);
    let fresh_nodes: BTreeSet<String> = fresh.iter().flat_map(|card| card.iter().skip(1).cloned()).collect();
    let mut left = cards(&aged);

    for card in &fresh {
        // CARDS WITHOUT A SHIFT
        let Some(&dv) = shifts.get(&card[0]) else {
            let at = left.iter().position(|other| same(other, card)).unwrap_or_else(|| panic!("{} is not in the aged netlist as written in the fresh one:\n{}", card.join(" "), aged));
            left.remove(at);
            continue;
        };

        // THE TRANSISTOR ON ITS INNER GATE
        let at = left.iter().position(|other| other[0] == card[0]).unwrap_or_else(|| panic!("{} is missing from the aged netlist:\n{}", card[0], aged));
        let transistor = left.remove(at);
        let inner = transistor[2].clone();
        assert!(!fresh_nodes.contains(&inner), "{} still has its gate on {}, a node of the fresh cell:\n{}", card[0], inner, aged);
        let mut expected = card.clone();
        expected[2] = inner.clone();
        assert!(same(&transistor, &expected), "{} changed more than its gate: {}", card[0], transistor.join(" "));

        // ITS GATE SOURCE
        let touching: Vec<usize> = (0..left.len()).filter(|&index| left[index].iter().skip(1).any(|node| *node == inner)).collect();
        assert_eq!(touching.len(), 1, "{} has {} cards on its inner gate {} in place of one gate source:\n{}", card[0], touching.len(), inner, aged);
        let source = left.remove(touching[0]);
        assert!(source[0].starts_with(['V', 'v']), "{} on the inner gate of {} is no voltage source", source[0], card[0]);
        let written = match source.len() {
            5 if source[3].eq_ignore_ascii_case("dc") => &source[4],
            4 => &source[3],
            _ => panic!("{} is not a DC source: {}", source[0], source.join(" ")),
        };
        let value = spice_number(written).unwrap_or_else(|error| panic!("{}: {}", source[0], error));
        let gate = &card[2];
        let across = if source[1] == *gate && source[2] == inner {
            value
        } else if source[1] == inner && source[2] == *gate {
            -value
        } else {
            panic!("{} does not sit between {} and {}: {}", source[0], gate, inner, source.join(" "))
        };
        let pmos = card[5].contains("pfet");
        let wanted = if pmos { -dv } else { dv };
        assert!(
            (across - wanted).abs() <= 1e-9,
            "{}: gate source {} gives V(gate) - V(inner gate) = {} V against its dV of {} V ({})",
            card[0],
            source[0],
            across,
            dv,
            if pmos { "a pfet, so -dV is wanted" } else { "an nfet, so dV is wanted" }
        );
    }

    assert!(left.is_empty(), "the aged netlist holds cards beyond the fresh cell and its gate sources: {:?}", left);
}

#[test]
fn the_aged_chain_is_slower_on_both_edges() {
    let folder = std::env::temp_dir().join(format!("ark_writer_check_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let (fresh_rise, fresh_fall) = delays(CELL, &folder.join("fresh"));
    let (aged_rise, aged_fall) = delays(&aged(), &folder.join("aged"));
    println!(
        "rising {:.2} ps fresh, {:.2} ps aged ({:+.1} percent); falling {:.2} ps fresh, {:.2} ps aged ({:+.1} percent)",
        1e12 * fresh_rise,
        1e12 * aged_rise,
        100.0 * (aged_rise / fresh_rise - 1.0),
        1e12 * fresh_fall,
        1e12 * aged_fall,
        100.0 * (aged_fall / fresh_fall - 1.0)
    );

    // Id goes about as (Vgs - Vth)^1.3 with some 2.6 V of overdrive at 3.3 V, so a stage is
    // slowed by about half a percent for every 10 mV on the device that drives its edge. The
    // rising edge is driven by Xstage1.XN and Xstage2.XP (0.20 and 0.24 V, about 11 percent
    // expected) and the falling edge by Xstage1.XP and Xstage2.XN (0.16 and 0.12 V, about
    // 7 percent). The 3 percent margin is under half the smaller figure. ngspice 45 gave
    // +14.8 and +6.6 percent, and 0 V sources move the delays by under 0.01 percent.
    for (edge, fresh, aged) in [("rising", fresh_rise, aged_rise), ("falling", fresh_fall, aged_fall)] {
        assert!(
            aged >= fresh * (1.0 + MARGIN),
            "{} edge: aged delay did not rise by {} percent ({:.4e} s aged against {:.4e} s fresh)",
            edge,
            100.0 * MARGIN,
            aged,
            fresh
        );
    }
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn a_stray_or_missing_shift_is_refused() {
    let mut stray = shifts();
    stray.insert("Xstage3.XN".to_string(), 0.1);
    let error = aged_netlist(CELL, "chain", &stray, "writer check").expect_err("a shift for a device outside the cell was accepted");
    assert!(error.to_string().contains("Xstage3.XN"), "the refusal does not name the stray device: {}", error);

    let mut short = shifts();
    short.remove("Xstage2.XP");
    let error = aged_netlist(CELL, "chain", &short, "writer check").expect_err("a transistor without a shift was accepted");
    assert!(error.to_string().contains("Xstage2.XP"), "the refusal does not name the device without a shift: {}", error);
}
