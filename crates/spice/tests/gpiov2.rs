mod common;

use std::collections::{BTreeMap, HashMap};
use std::fs;
use std::time::Duration;

use spice::deck::fill;
use spice::measure::parse_named;
use spice::netlist::{prepare_gpiov2, GPIOV2};

// INDEPENDENT KIT WALK

/// Cards of the file with continuations joined and comments dropped, split
/// into tokens. Written apart from the crate parser on purpose.
fn cards(text: &str) -> Vec<Vec<String>> {
    let mut joined: Vec<String> = Vec::new();
    for line in text.lines() {
        if line.starts_with('*') || line.trim().is_empty() {
            continue;
        }
        match line.strip_prefix('+') {
            Some(rest) => {
                let last = joined.last_mut().unwrap();
                last.push(' ');
                last.push_str(rest);
            }
            None => joined.push(line.to_string()),
        }
    }
    joined
        .iter()
        .map(|card| card.split_whitespace().map(str::to_string).collect())
        .collect()
}

/// Model or subcircuit of an X or R card in the kit, lower case.
fn target(card: &[String]) -> String {
    let name = card[0].to_ascii_uppercase();
    if name.starts_with('X') {
        card.iter()
            .rev()
            .find(|token| !token.contains('='))
            .unwrap()
            .to_ascii_lowercase()
    } else if name.starts_with('R') {
        card[3].to_ascii_lowercase()
    } else {
        panic!("unexpected card {card:?}");
    }
}

struct Kit {
    ports: HashMap<String, Vec<String>>,
    targets: HashMap<String, Vec<String>>,
}

fn read_kit(text: &str) -> Kit {
    let mut kit = Kit {
        ports: HashMap::new(),
        targets: HashMap::new(),
    };
    let mut current = String::new();
    for card in cards(text) {
        let head = card[0].to_ascii_uppercase();
        if head == ".SUBCKT" {
            current = card[1].to_ascii_lowercase();
            kit.ports.insert(current.clone(), card[2..].to_vec());
            kit.targets.insert(current.clone(), Vec::new());
        } else if head != ".ENDS" {
            kit.targets.get_mut(&current).unwrap().push(target(&card));
        }
    }
    kit
}

fn walk_counts(
    kit: &Kit,
    cell: &str,
    memo: &mut HashMap<String, BTreeMap<String, usize>>,
) -> BTreeMap<String, usize> {
    if let Some(counts) = memo.get(cell) {
        return counts.clone();
    }
    let mut instances: BTreeMap<String, usize> = BTreeMap::new();
    for target in &kit.targets[cell] {
        *instances.entry(target.clone()).or_insert(0) += 1;
    }
    let mut counts = BTreeMap::new();
    for (target, times) in instances {
        if kit.targets.contains_key(&target) {
            for (model, count) in walk_counts(kit, &target, memo) {
                *counts.entry(model).or_insert(0) += count * times;
            }
        } else {
            *counts.entry(target).or_insert(0) += times;
        }
    }
    memo.insert(cell.to_string(), counts.clone());
    counts
}

// FLAT NETLIST

fn flat_counts(text: &str) -> BTreeMap<String, usize> {
    let mut counts = BTreeMap::new();
    for card in cards(text) {
        if card[0].starts_with('.') {
            continue;
        }
        *counts.entry(target(&card)).or_insert(0) += 1;
    }
    counts
}

fn lower_keys(counts: &BTreeMap<String, usize>) -> BTreeMap<String, usize> {
    counts
        .iter()
        .map(|(model, count)| (model.to_ascii_lowercase(), *count))
        .collect()
}

#[test]
fn device_counts_match_kit_hierarchy() {
    let kit_text = fs::read_to_string(common::kit_spice()).unwrap();
    let kit = read_kit(&kit_text);
    let mut expected = walk_counts(&kit, GPIOV2, &mut HashMap::new());
    *expected
        .get_mut("sky130_fd_pr__esd_nfet_g5v0d10v5")
        .unwrap() -= 2;
    *expected.get_mut("sky130_fd_pr__nfet_g5v0d10v5").unwrap() += 2;
    expected.retain(|_, count| *count > 0);

    let prepared = prepare_gpiov2(&common::kit_spice()).unwrap();
    assert_eq!(lower_keys(&prepared.device_counts), expected);
    assert_eq!(flat_counts(&prepared.text), expected);
    assert!(expected.values().sum::<usize>() > 0);
}

#[test]
fn two_small_clamps_substituted() {
    let prepared = prepare_gpiov2(&common::kit_spice()).unwrap();
    assert_eq!(prepared.substitutions.len(), 2);

    let flat = cards(&prepared.text);
    for name in &prepared.substitutions {
        let card = flat.iter().find(|card| &card[0] == name).unwrap();
        assert_eq!(target(card), "sky130_fd_pr__nfet_g5v0d10v5", "{card:?}");
        let width = card
            .iter()
            .find_map(|token| token.strip_prefix("w="))
            .unwrap();
        assert_eq!(width.parse::<f64>().unwrap(), 5.4, "{card:?}");
        assert!(prepared.text.contains(&format!("*   {name}\n")));
    }
    let small_esd = flat.iter().filter(|card| {
        !card[0].starts_with('.')
            && target(card) == "sky130_fd_pr__esd_nfet_g5v0d10v5"
            && card
                .iter()
                .any(|token| token.starts_with("w=") && token[2..].parse::<f64>().unwrap() < 17.5)
    });
    assert_eq!(small_esd.count(), 0);
}

#[test]
fn header_and_no_includes() {
    let prepared = prepare_gpiov2(&common::kit_spice()).unwrap();
    let first = prepared.text.lines().next().unwrap();
    assert!(first.starts_with('*'));
    assert!(first.contains("ark-derate"));
    assert!(first.contains("$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"));
    assert!(prepared.text.contains("could not find a valid modelname"));
    for line in prepared.text.lines() {
        let head = line
            .split_whitespace()
            .next()
            .unwrap_or("")
            .to_ascii_lowercase();
        assert!(
            head != ".lib" && head != ".include" && head != ".inc",
            "{line}"
        );
    }
}

#[test]
fn flat_ports_equal_kit_ports() {
    let kit_text = fs::read_to_string(common::kit_spice()).unwrap();
    let kit = read_kit(&kit_text);
    let prepared = prepare_gpiov2(&common::kit_spice()).unwrap();
    let flat = read_kit(&prepared.text);
    assert_eq!(flat.ports.len(), 1);
    assert_eq!(flat.ports[GPIOV2], kit.ports[GPIOV2]);
    assert_eq!(kit.ports[GPIOV2].len(), 39);
}

#[test]
fn missing_kit_file_fails() {
    let path = common::pdk_root().join("nokit/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice");
    let error = prepare_gpiov2(&path).unwrap_err();
    assert!(format!("{error:#}").contains("nokit"), "{error:#}");
}

// NGSPICE RUN

#[test]
fn operating_point_runs_in_ngspice() {
    let prepared = prepare_gpiov2(&common::kit_spice()).unwrap();
    let dir = common::scratch("gpiov2-op");
    fs::write(dir.join("gpiov2.spice"), &prepared.text).unwrap();

    // the characterisation's ngspice settings and the library's tt section, as in every deck
    fs::write(dir.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    let library = common::pdk_root().join("sky130A/libs.tech/combined/sky130.lib.spice");
    let fields = BTreeMap::from([
        ("models".to_string(), spice::library::section(&library, "tt").unwrap()),
        (
            "netlist".to_string(),
            dir.join("gpiov2.spice").display().to_string(),
        ),
    ]);
    let deck = fill(&common::read_case("gpiov2_op.cir"), &fields).unwrap();
    fs::write(dir.join("op.cir"), deck).unwrap();

    let log = common::ngspice(&dir, "op.cir", Duration::from_secs(300));
    for line in log.lines() {
        let lower = line.to_ascii_lowercase();
        assert!(
            !lower.contains("error")
                && !lower.contains("could not")
                && !lower.contains("no simulations"),
            "{line}\n{log}"
        );
    }

    // driving OUT high in strong push-pull mode
    let values = parse_named(&log);
    assert!(values["pad_voltage"] > 3.2, "{log}");
    assert!(values["in_voltage"] > 1.7, "{log}");
    fs::remove_dir_all(&dir).unwrap();
}
