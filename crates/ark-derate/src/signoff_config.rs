use std::collections::BTreeSet;
use std::path::Path;

use anyhow::{bail, Context, Result};
use characterise::config::Modes;
use serde::Deserialize;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Views {
    legal: String,
    configuration: Vec<Configuration>,
}

/// One signoff configuration: its corners, the faults it runs and the samples it compares.
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Configuration {
    name: String,
    /// signoff's least time a vector, above every view's `step_sum`.
    step_ns: f64,
    corner: Vec<ViewCorner>,
    #[serde(default)]
    fault: Vec<Fault>,
    #[serde(default)]
    rebuilt: Vec<Rebuilt>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Fault {
    name: String,
    patch: String,
    command: String,
    says: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Rebuilt {
    committed: String,
    built: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ViewCorner {
    name: String,
    process: String,
    core: f64,
    io: f64,
    temp: f64,
    /// Years; above 0 the corner's netlist is the one `ark-derate age` wrote for it.
    age: f64,
    lib: String,
}

/// Reads the views file. Two configurations never share a name, a corner, a view or a
/// `[[rebuilt]]` file, because `rebuilt` runs at the start of every signoff run and two runs
/// of one name lock each other out.
fn load(views_path: &Path) -> Result<Views> {
    let text = std::fs::read_to_string(views_path).with_context(|| format!("reading {}", views_path.display()))?;
    let views: Views = toml::from_str(&text).with_context(|| format!("parsing {}", views_path.display()))?;
    if views.configuration.is_empty() {
        bail!("{} holds no configuration", views_path.display());
    }
    let mut seen = BTreeSet::new();
    for configuration in &views.configuration {
        if configuration.corner.is_empty() {
            bail!("{}: configuration {} names no view", views_path.display(), configuration.name);
        }
        if !(configuration.step_ns.is_finite() && configuration.step_ns > 0.0) {
            bail!("{}: step_ns {} of {} must be positive", views_path.display(), configuration.step_ns, configuration.name);
        }
        let mut items = vec![("name", configuration.name.clone())];
        for corner in &configuration.corner {
            items.push(("corner", corner.name.clone()));
            items.push(("view", corner.lib.clone()));
        }
        for rebuilt in &configuration.rebuilt {
            items.push(("rebuilt file", rebuilt.committed.clone()));
            items.push(("rebuilt file", rebuilt.built.clone()));
        }
        for (what, item) in items {
            if !seen.insert((what, item.clone())) {
                bail!("{}: {} {} stands in two configurations, or twice in {}", views_path.display(), what, item, configuration.name);
            }
        }
    }
    Ok(views)
}

/// The largest 4 x cell delay plus 5 x transition over every timing table of a library, in
/// ns: the span that signoff times its decks from (its `step_ns`).
pub fn step_sum(library: &liberty::ast::Group) -> Result<f64> {
    let header = liberty::header_facts(library)?;
    let to_ns = header.time_unit.scale / 1e-9;
    let (mut delays, mut transitions) = (Vec::new(), Vec::new());
    let mut pins: Vec<&liberty::ast::Group> = Vec::new();
    for cell in library.groups("cell") {
        pins.extend(cell.groups("pin"));
        for bus in cell.groups("bus").chain(cell.groups("bundle")) {
            pins.extend(bus.groups("pin"));
        }
    }
    for timing in pins.iter().flat_map(|pin| pin.groups("timing")) {
        for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
            let found = if kind.starts_with("cell") { &mut delays } else { &mut transitions };
            for group in timing.groups(kind) {
                found.extend(liberty::table::table_from_group(group, library)?.values.into_iter().flatten());
            }
        }
    }
    Ok(to_ns * largest_sum(&delays, &transitions)?)
}

/// 4 x the largest delay plus 5 x the largest transition.
fn largest_sum(delays: &[f64], transitions: &[f64]) -> Result<f64> {
    let largest = |values: &[f64], what: &str| -> Result<f64> {
        if values.is_empty() {
            bail!("the library has no {} table", what);
        }
        if let Some(value) = values.iter().find(|value| !value.is_finite()) {
            bail!("a {} table holds {}", what, value);
        }
        Ok(values.iter().copied().fold(f64::NEG_INFINITY, f64::max))
    };
    Ok(4.0 * largest(delays, "cell delay")? + 5.0 * largest(transitions, "transition")?)
}

/// Fails when a view's `step_sum` exceeds the configuration's `step_ns`.
pub fn check_step(corner: &str, sum: f64, step_ns: f64) -> Result<()> {
    if !(sum.is_finite() && sum > 0.0) {
        bail!("{}: 4 x cell delay plus 5 x transition came out as {}", corner, sum);
    }
    if sum > step_ns {
        bail!(
            "{}: 4 x cell delay plus 5 x transition is {:.2} ns, over step_ns = {}; raise step_ns to about 10 percent above it and record a signoff run --only arcs",
            corner,
            sum,
            step_ns
        );
    }
    Ok(())
}

/// signoff's name for a level of the mode table.
fn level_expression(modes: &Modes, level: &str) -> Result<String> {
    if level == "0" {
        return Ok("0".to_string());
    }
    match modes.supplies.get(level).map(String::as_str) {
        Some("core") => Ok("vdd".to_string()),
        Some("io") => Ok("vddio".to_string()),
        Some("ground") => Ok("0".to_string()),
        _ => bail!("level {} is not a supply", level),
    }
}

fn quote(text: &str) -> String {
    format!("\"{}\"", text.replace('\\', "\\\\").replace('"', "\\\""))
}

/// The configuration `name` of the views file, once each of its views (read under `root`)
/// lies within its `step_ns`.
pub fn generate(modes: &Modes, views_path: &Path, name: &str, root: &Path) -> Result<String> {
    let views = load(views_path)?;
    let configuration = views
        .configuration
        .iter()
        .find(|configuration| configuration.name == name)
        .with_context(|| format!("{} has no configuration {}", views_path.display(), name))?;
    for corner in &configuration.corner {
        if !(corner.age.is_finite() && corner.age >= 0.0) {
            bail!("{}: corner {} has age {}, which is no age", views_path.display(), corner.name, corner.age);
        }
        let point = characterise::pad::Node { process: corner.process.clone(), core: corner.core, io: corner.io, temp: corner.temp, age: corner.age };
        let expected = point.name().trim_end_matches("_0y").to_string();
        if corner.name != expected {
            bail!("{}: corner {} lies at {}; its name must be {}", views_path.display(), corner.name, point.name(), expected);
        }
    }
    for fault in &configuration.fault {
        if !root.join(&fault.patch).is_file() {
            bail!("{}: fault {} names the patch {}, which does not exist", views_path.display(), fault.name, fault.patch);
        }
    }
    for corner in &configuration.corner {
        let path = root.join(&corner.lib);
        let library = liberty::parse_file(&path).with_context(|| format!("reading the view of corner {}", corner.name))?;
        check_step(&corner.name, step_sum(&library).with_context(|| format!("{}", path.display()))?, configuration.step_ns)?;
    }
    let mut bias = Vec::new();
    for (supply, kind) in &modes.supplies {
        let expression = match kind.as_str() {
            "core" => "vdd",
            "io" => "vddio",
            _ => "0",
        };
        bias.push(format!("{} = {}", quote(supply), quote(expression)));
    }
    for (pin, level) in &modes.static_pins {
        bias.push(format!("{} = {}", quote(pin), quote(&level_expression(modes, level)?)));
    }
    for pin in &modes.open.pins {
        bias.push(format!("{} = \"open\"", quote(pin)));
    }
    let legal_pins: Vec<String> =
        characterise::config::parse_when(&views.legal)?.into_iter().map(|(pin, _)| pin).collect();
    for (pin, level) in &modes.signals {
        if !legal_pins.contains(pin) && !["OUT", "OE_N"].contains(&pin.as_str()) {
            bias.push(format!("{} = {}", quote(pin), quote(&level_expression(modes, level)?)));
        }
    }
    let mut levels = Vec::new();
    for (pin, output) in &modes.levels {
        let supply = level_expression(modes, &output.supply)?;
        levels.push(format!(
            "{} = [\"{} * {}\", \"{} * {}\"]",
            quote(pin),
            output.low,
            supply,
            output.high,
            supply
        ));
    }

    let mut out = String::new();
    out.push_str(&format!("# Generated by `ark-derate signoff-config --name {}` from config/gpiov2_modes.toml\n", name));
    out.push_str("# and config/signoff_views.toml; edit those and run it again.\n\n");
    out.push_str(&format!("kind = \"models\"\nkit = \"sky130\"\nname = {}\n\n", quote(name)));
    out.push_str("[library]\n");
    out.push_str(&format!("cells = [{}]\n", quote(&modes.cell)));
    out.push_str("netlist = \"build/netlist/{corner}.sp\"\n");
    out.push_str(&format!("legal = {}\n", quote(&views.legal)));
    out.push_str(&format!("bias = {{ {} }}\n", bias.join(", ")));
    out.push_str(&format!("levels = {{ {} }}\n", levels.join(", ")));
    out.push_str(&format!("step_ns = {}\n", configuration.step_ns));
    for corner in &configuration.corner {
        out.push_str("\n[[corner]]\n");
        out.push_str(&format!("name = {}\n", quote(&corner.name)));
        out.push_str(&format!("process = {}\n", quote(&corner.process)));
        out.push_str(&format!("vdd = {}\n", corner.core));
        out.push_str(&format!("temp = {}\n", corner.temp));
        out.push_str(&format!("params = {{ vddio = {} }}\n", corner.io));
        out.push_str(&format!("lib = [{}]\n", quote(&corner.lib)));
    }
    for fault in &configuration.fault {
        out.push_str("\n[[fault]]\n");
        out.push_str(&format!("name = {}\n", quote(&fault.name)));
        out.push_str(&format!("patch = {}\n", quote(&fault.patch)));
        out.push_str(&format!("command = {}\n", quote(&fault.command)));
        out.push_str(&format!("says = {}\n", quote(&fault.says)));
    }
    for rebuilt in &configuration.rebuilt {
        out.push_str("\n[[rebuilt]]\n");
        out.push_str(&format!("committed = {}\n", quote(&rebuilt.committed)));
        out.push_str(&format!("built = {}\n", quote(&rebuilt.built)));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    fn modes() -> Modes {
        Modes::load(&root().join("config/gpiov2_modes.toml")).unwrap()
    }

    /// A project root whose built views are the committed samples.
    fn with_samples(name: &str) -> PathBuf {
        let work = std::env::temp_dir().join(format!("ark_signoff_config_{}_{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&work);
        std::fs::create_dir_all(work.join("build/views")).unwrap();
        for entry in std::fs::read_dir(root().join("doc/samples")).unwrap() {
            let path = entry.unwrap().path();
            if path.extension().is_some_and(|extension| extension == "lib") {
                std::fs::copy(&path, work.join("build/views").join(path.file_name().unwrap())).unwrap();
            }
        }
        std::fs::create_dir_all(work.join("tests/faults")).unwrap();
        for entry in std::fs::read_dir(root().join("tests/faults")).unwrap() {
            let path = entry.unwrap().path();
            std::fs::copy(&path, work.join("tests/faults").join(path.file_name().unwrap())).unwrap();
        }
        work
    }

    #[test]
    fn the_committed_configurations_are_generated_from_the_views_file() {
        let work = with_samples("committed");
        let views = root().join("config/signoff_views.toml");
        for name in ["gpiov2", "gpiov2_derated"] {
            let text = generate(&modes(), &views, name, &work).unwrap();
            let committed = std::fs::read_to_string(root().join(format!("signoff/{}.toml", name))).unwrap();
            assert_eq!(text, committed, "signoff/{}.toml is not what signoff-config writes", name);
        }
        assert!(generate(&modes(), &views, "nokit", &work).is_err());
        std::fs::remove_dir_all(&work).unwrap();
    }

    /// The two committed files share no name, corner or [[rebuilt]] file, and every view that
    /// CI writes (the sample and each held-out view) is a corner of exactly one of them.
    #[test]
    fn the_two_configurations_are_disjoint_and_hold_every_ci_view_once() {
        let mut names = Vec::new();
        let mut corners = Vec::new();
        let mut rebuilt = Vec::new();
        for file in ["signoff/gpiov2.toml", "signoff/gpiov2_derated.toml"] {
            let value: toml::Value = toml::from_str(&std::fs::read_to_string(root().join(file)).unwrap()).unwrap();
            names.push(value["name"].as_str().unwrap().to_string());
            for corner in value["corner"].as_array().unwrap() {
                corners.push(corner["name"].as_str().unwrap().to_string());
            }
            for entry in value.get("rebuilt").and_then(toml::Value::as_array).into_iter().flatten() {
                rebuilt.push(entry["committed"].as_str().unwrap().to_string());
                rebuilt.push(entry["built"].as_str().unwrap().to_string());
            }
        }
        for list in [&names, &corners, &rebuilt] {
            let unique: BTreeSet<&String> = list.iter().collect();
            assert_eq!(unique.len(), list.len(), "{:?}", list);
        }
        let sample = characterise::config::Sample::load(&root().join("config/ci_sample.toml")).unwrap();
        let mut written = vec![sample.name.trim_start_matches("sky130_fd_io__top_gpiov2_").to_string()];
        let held: toml::Value = toml::from_str(&std::fs::read_to_string(root().join("tests/cases/held_out.toml")).unwrap()).unwrap();
        for view in held["view"].as_array().unwrap() {
            written.push(view["corner"].as_str().unwrap().to_string());
        }
        for view in &written {
            assert_eq!(corners.iter().filter(|corner| *corner == view).count(), 1, "{} in {:?}", view, corners);
        }
        assert_eq!(written.len(), corners.len(), "a corner that CI does not write: {:?}", corners);
    }

    #[test]
    fn a_corner_or_sample_in_two_configurations_is_refused() {
        let text = std::fs::read_to_string(root().join("config/signoff_views.toml")).unwrap();
        let work = std::env::temp_dir().join(format!("ark_signoff_views_{}", std::process::id()));
        std::fs::create_dir_all(&work).unwrap();
        let path = work.join("views.toml");
        let cases = [
            ("name", text.replace("name = \"gpiov2_derated\"", "name = \"gpiov2\"")),
            ("corner", text.replace("name = \"tt_100C_1v70_3v15\"", "name = \"tt_025C_1v80_3v30\"")),
            ("view", text.replace("lib = \"build/views/sky130_fd_io__top_gpiov2_tt_100C_1v70_3v15.lib\"", "lib = \"build/views/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib\"")),
            ("rebuilt file", text.replace("committed = \"doc/samples/sky130_fd_io__top_gpiov2_tt_100C_1v70_3v15.lib\"", "committed = \"doc/samples/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib\"")),
            ("step_ns", text.replace("step_ns = 40", "step_ns = 0")),
            ("garbled", text.replace("[[configuration]]\nname = \"gpiov2\"", "[[configuration]\nname = \"gpiov2\"")),
            ("unknown key", text.replace("step_ns = 42", "step_ns = 42\nstep = 42")),
        ];
        for (what, case) in cases {
            assert_ne!(case, text, "the {} case changed nothing", what);
            std::fs::write(&path, &case).unwrap();
            assert!(load(&path).is_err(), "the {} case was read", what);
        }
        std::fs::write(&path, &text).unwrap();
        assert!(load(&path).is_ok());
        assert!(load(&work.join("missing.toml")).is_err());
        std::fs::remove_dir_all(&work).unwrap();
    }

    /// The sums of the committed samples against the same sums taken from their largest entries
    /// by a second reading (the largest cell_fall and fall_transition of each file).
    #[test]
    fn the_step_sum_of_each_sample() {
        for (file, delay, transition) in [
            ("doc/samples/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib", 6.43654, 2.47746),
            ("doc/samples/sky130_fd_io__top_gpiov2_tt_100C_1v70_3v15.lib", 5.54827, 2.80452),
            ("doc/samples/sky130_fd_io__top_gpiov2_tt_080C_1v80_3v30_5y.lib", 5.31824, 2.68039),
        ] {
            let library = liberty::parse_file(&root().join(file)).unwrap();
            let sum = step_sum(&library).unwrap();
            assert!((sum - (4.0 * delay + 5.0 * transition)).abs() < 1e-9, "{}: {}", file, sum);
        }
    }

    #[test]
    fn the_largest_entries_are_taken_in_either_order() {
        assert_eq!(largest_sum(&[1.0, 2.0], &[0.5, 0.25]).unwrap(), 10.5);
        assert_eq!(largest_sum(&[2.0, 1.0], &[0.25, 0.5]).unwrap(), 10.5);
        assert!(largest_sum(&[], &[0.5]).is_err());
        assert!(largest_sum(&[1.0], &[]).is_err());
        assert!(largest_sum(&[1.0, f64::NAN], &[0.5]).is_err());
    }

    #[test]
    fn a_view_just_past_step_ns_fails() {
        assert!(check_step("tt", 40.0, 40.0).is_ok());
        assert!(check_step("tt", 39.99, 40.0).is_ok());
        let error = check_step("tt", 40.0001, 40.0).unwrap_err().to_string();
        assert!(error.contains("over step_ns"), "{}", error);
        assert!(check_step("tt", 0.0, 40.0).is_err());
        assert!(check_step("tt", f64::NAN, 40.0).is_err());
    }

    #[test]
    fn a_view_past_its_step_or_missing_stops_the_configuration() {
        let work = with_samples("past");
        let views = work.join("views.toml");
        let text = std::fs::read_to_string(root().join("config/signoff_views.toml")).unwrap();
        // the kit sample's sum is 38.13 ns
        std::fs::write(&views, text.replace("step_ns = 42", "step_ns = 38.13")).unwrap();
        let error = format!("{:#}", generate(&modes(), &views, "gpiov2", &work).unwrap_err());
        assert!(error.contains("tt_025C_1v80_3v30") && error.contains("over step_ns"), "{}", error);
        std::fs::write(&views, text.replace("step_ns = 42", "step_ns = 38.14")).unwrap();
        assert!(generate(&modes(), &views, "gpiov2", &work).is_ok());
        std::fs::remove_file(work.join("build/views/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib")).unwrap();
        assert!(generate(&modes(), &views, "gpiov2", &work).is_err());
        std::fs::write(work.join("build/views/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib"), "library (x) {").unwrap();
        assert!(generate(&modes(), &views, "gpiov2", &work).is_err());
        std::fs::remove_dir_all(&work).unwrap();
    }

    #[test]
    fn a_misnamed_corner_or_a_missing_patch_is_refused() {
        let work = with_samples("names");
        let views = work.join("views.toml");
        let text = std::fs::read_to_string(root().join("config/signoff_views.toml")).unwrap();
        std::fs::write(&views, text.replace("temp = 100.0", "temp = 85.0")).unwrap();
        let error = format!("{:#}", generate(&modes(), &views, "gpiov2_derated", &work).unwrap_err());
        assert!(error.contains("views.toml") && error.contains("its name must be tt_085C_1v70_3v15"), "{}", error);
        std::fs::write(&views, &text).unwrap();
        std::fs::remove_file(work.join("tests/faults/ageing_sign_flip.patch")).unwrap();
        let error = format!("{:#}", generate(&modes(), &views, "gpiov2_derated", &work).unwrap_err());
        assert!(error.contains("ageing_sign_flip.patch, which does not exist"), "{}", error);
        // the kit configuration holds no fault, so it is written still
        assert!(generate(&modes(), &views, "gpiov2", &work).is_ok());
        std::fs::remove_dir_all(&work).unwrap();
    }
}
