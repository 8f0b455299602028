//! The committed samples read as a user would read them (`view::check_view_text`).

use std::path::PathBuf;

#[test]
fn committed_samples_say_what_they_are() {
    let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../doc/samples");
    let mut names: Vec<PathBuf> = std::fs::read_dir(&folder)
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "lib"))
        .collect();
    names.sort();
    assert_eq!(names.len(), 3, "{:?}", names);
    let mut netlists = Vec::new();
    for path in &names {
        let text = std::fs::read_to_string(path).unwrap();
        let library = characterise::view::check_view_text(&text, &path.display().to_string()).unwrap();
        netlists.push(library.simple("ark_netlist").unwrap().text.clone());
    }
    // the kit point on the extraction, the held-out aged and fresh views on the schematic
    assert_eq!(netlists, vec!["extracted".to_string(), "schematic".to_string(), "schematic".to_string()]);
}
