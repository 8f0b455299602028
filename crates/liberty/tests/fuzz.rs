use std::panic::{self, AssertUnwindSafe};
use std::path::{Path, PathBuf};
use std::sync::Arc;

use liberty::ast::parse_number;
use liberty::{first_difference, format_number, parse_checked, write, ParseError, Value};

const SEED: u64 = 130;
const CASES: usize = 50_000;
const NUMBERS: usize = 200_000;
const SHRINK_ATTEMPTS: usize = 50_000;
const NAME: &str = "fuzz.lib";
const MAX_DEPTH: usize = 64; // parse.rs

// GENERATOR

/// splitmix64
struct Random {
    state: u64,
}

impl Random {
    fn new(seed: u64) -> Random {
        Random { state: seed }
    }

    fn next(&mut self) -> u64 {
        self.state = self.state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.state;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    fn below(&mut self, bound: usize) -> usize {
        (self.next() % bound.max(1) as u64) as usize
    }

    fn between(&mut self, low: usize, high: usize) -> usize {
        low + self.below(high - low + 1)
    }
}

// SEED TEXTS

fn seed_texts() -> Vec<(PathBuf, String)> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let mut seeds = Vec::new();
    for folder in ["tests/cases/liberty", "tests/cases/median", "doc/samples"] {
        let directory = root.join(folder);
        let entries = std::fs::read_dir(&directory)
            .unwrap_or_else(|error| panic!("cannot list seed folder {}: {}", directory.display(), error));
        let mut paths: Vec<PathBuf> = entries
            .map(|entry| entry.expect("seed folder entry").path())
            .filter(|path| path.extension().is_some_and(|extension| extension == "lib"))
            .collect();
        assert!(!paths.is_empty(), "no .lib seed in {}", directory.display());
        paths.sort();
        for path in paths {
            let text = std::fs::read_to_string(&path)
                .unwrap_or_else(|error| panic!("cannot read seed {}: {}", path.display(), error));
            seeds.push((path, text));
        }
    }
    seeds
}

// MUTATIONS

const SPECIALS: &[u8] = b"{}();:,\"\\/*\n";

// Pieces a single byte edit rarely builds: continuations, comments, escapes
const FRAGMENTS: &[&str] = &[
    "\\\n",
    "\\ \t\n",
    "\\\r\n",
    "\\\\",
    "\\\"",
    "/*",
    "*/",
    "/* x */",
    "/*\n*/",
    "//",
    "// x\n",
    "\r",
    "\u{b}",
    "\u{c}",
    " ",
    "\n",
    "\"\"",
    " : ",
    "()",
    "{}",
    " a : b ;\n",
    " a : b c ;",
    " a(b, \"c\");\n",
    " a() { }\n",
];

#[derive(Clone, Debug)]
enum Mutation {
    Replace { at: usize, byte: u8 },
    Delete { at: usize, length: usize },
    Duplicate { at: usize, length: usize },
    Splice { at: usize, seed: usize, from: usize, length: usize },
    Truncate { at: usize },
    Fragment { at: usize, piece: usize },
    Nest { at: usize, depth: usize, closed: bool },
    Unicode { at: usize, character: char },
}

fn span(random: &mut Random, available: usize) -> usize {
    let limit = [8, 64, 1024][random.below(3)].min(available);
    random.between(1, limit.max(1))
}

fn non_ascii(random: &mut Random) -> char {
    const CHOSEN: &[char] = &['\u{feff}', '\u{a0}', '\u{b5}', '\u{2028}', '\u{3000}', '\u{fffd}'];
    loop {
        let code = match random.below(4) {
            0 => return CHOSEN[random.below(CHOSEN.len())],
            1 => random.between(0x80, 0x7ff),
            2 => random.between(0x800, 0xffff),
            _ => random.between(0x1_0000, 0x10_ffff),
        };
        if let Some(character) = char::from_u32(code as u32) {
            return character;
        }
    }
}

fn pick(random: &mut Random, length: usize, seeds: &[(PathBuf, String)]) -> Mutation {
    let at = random.below(length + 1);
    match random.below(16) {
        0..=3 => {
            let at = random.below(length.max(1));
            let byte = if random.below(2) == 0 {
                SPECIALS[random.below(SPECIALS.len())]
            } else {
                random.below(128) as u8
            };
            Mutation::Replace { at, byte }
        }
        4 | 5 => Mutation::Delete { at, length: span(random, length - at) },
        6 | 7 => Mutation::Duplicate { at, length: span(random, length - at) },
        8 | 9 => {
            let seed = random.below(seeds.len());
            let donor = seeds[seed].1.len();
            let from = random.below(donor);
            Mutation::Splice { at, seed, from, length: span(random, donor - from) }
        }
        10 => Mutation::Truncate { at },
        11 => {
            // thousands deep, or one either side of the limit
            let depth = if random.below(2) == 0 {
                random.between(1_000, 5_000)
            } else {
                random.between(MAX_DEPTH - 3, MAX_DEPTH + 3)
            };
            Mutation::Nest { at, depth, closed: random.below(2) == 0 }
        }
        12 | 13 => Mutation::Unicode { at, character: non_ascii(random) },
        _ => Mutation::Fragment { at, piece: random.below(FRAGMENTS.len()) },
    }
}

fn apply(mutation: &Mutation, bytes: &mut Vec<u8>, seeds: &[(PathBuf, String)]) {
    let length = bytes.len();
    match *mutation {
        Mutation::Replace { at, byte } => {
            if at < length {
                bytes[at] = byte;
            } else {
                bytes.push(byte);
            }
        }
        Mutation::Delete { at, length: count } => {
            bytes.drain(at..(at + count).min(length));
        }
        Mutation::Duplicate { at, length: count } => {
            let copy = bytes[at..(at + count).min(length)].to_vec();
            bytes.splice(at..at, copy);
        }
        Mutation::Splice { at, seed, from, length: count } => {
            let donor = seeds[seed].1.as_bytes();
            let piece = donor[from..(from + count).min(donor.len())].to_vec();
            bytes.splice(at..at, piece);
        }
        Mutation::Truncate { at } => bytes.truncate(at),
        Mutation::Fragment { at, piece } => {
            bytes.splice(at..at, FRAGMENTS[piece].bytes());
        }
        Mutation::Nest { at, depth, closed } => {
            let mut piece = "a(){".repeat(depth);
            if closed {
                piece.push_str(&"}".repeat(depth));
            }
            bytes.splice(at..at, piece.into_bytes());
        }
        Mutation::Unicode { at, character } => {
            let mut buffer = [0; 4];
            bytes.splice(at..at, character.encode_utf8(&mut buffer).bytes());
        }
    }
}

// CHECKS

#[derive(Debug, PartialEq)]
enum Outcome {
    Parsed,
    Rejected { deep: bool },
}

#[derive(Debug)]
struct Finding {
    kind: &'static str,
    detail: String,
}

fn finding(kind: &'static str, detail: String) -> Finding {
    Finding { kind, detail }
}

/// The error must name the file and point inside the text, at most one
/// column past the end of a line.
fn position(text: &str, error: &ParseError) -> Result<(), Finding> {
    let bad = |why: &str| Err(finding("bad error", format!("{}: {}", why, error)));
    if error.message.trim().is_empty() {
        return bad("empty message");
    }
    if error.file != NAME {
        return bad("wrong file name");
    }
    if error.line == 0 || error.column == 0 {
        return bad("line or column 0");
    }
    let Some(line) = text.split('\n').nth(error.line - 1) else {
        return bad("line past the end of the text");
    };
    if error.column > line.chars().count() + 1 {
        return bad("column past the end of its line");
    }
    Ok(())
}

fn inspect(text: &str) -> Result<Outcome, Finding> {
    let first = match parse_checked(text, NAME) {
        Ok(library) => library,
        Err(error) => {
            position(text, &error)?;
            return Ok(Outcome::Rejected { deep: error.message.contains("nested more than") });
        }
    };
    let written = write(&first);
    let second = parse_checked(&written, NAME)
        .map_err(|error| finding("written text rejected", error.to_string()))?;
    if let Some(difference) = first_difference(&first, &second) {
        return Err(finding("written text reads differently", difference));
    }
    if write(&second) != written {
        return Err(finding("second write differs", String::new()));
    }
    Ok(Outcome::Parsed)
}

fn examine(text: &str) -> Result<Outcome, Finding> {
    match panic::catch_unwind(|| inspect(text)) {
        Ok(result) => result,
        Err(payload) => {
            let message = payload
                .downcast_ref::<String>()
                .cloned()
                .or_else(|| payload.downcast_ref::<&str>().map(|text| text.to_string()))
                .unwrap_or_default();
            Err(finding("panic", message))
        }
    }
}

// SHRINKING

/// Runs work with panics on this thread kept off stderr, since shrinking a
/// panic repeats it thousands of times. Other threads still report theirs.
fn quietly<T>(work: impl FnOnce() -> T) -> T {
    let previous = Arc::new(panic::take_hook());
    let forward = Arc::clone(&previous);
    let thread = std::thread::current().id();
    panic::set_hook(Box::new(move |info| {
        if std::thread::current().id() != thread {
            forward(info);
        }
    }));
    let result = panic::catch_unwind(AssertUnwindSafe(work));
    drop(panic::take_hook());
    panic::set_hook(Box::new(move |info| previous(info)));
    result.unwrap_or_else(|payload| panic::resume_unwind(payload))
}

/// Drops ever smaller runs of characters while the same kind of finding
/// stays, and sweeps again while a sweep removed anything.
fn shrink(text: &str, kind: &str) -> String {
    let still_fails = |characters: &[char]| {
        matches!(examine(&characters.iter().collect::<String>()), Err(found) if found.kind == kind)
    };
    let mut characters: Vec<char> = text.chars().collect();
    let mut attempts = 0;
    'sweeps: loop {
        let mut progress = false;
        let mut chunk = characters.len() / 2;
        while chunk >= 1 {
            // long texts step by whole chunks; short ones try every start and size
            let short = characters.len() <= 256;
            let stride = if short { 1 } else { chunk };
            let mut start = 0;
            while start + chunk <= characters.len() {
                if attempts == SHRINK_ATTEMPTS {
                    break 'sweeps;
                }
                attempts += 1;
                let mut candidate = characters.clone();
                candidate.drain(start..start + chunk);
                if still_fails(&candidate) {
                    characters = candidate;
                    progress = true;
                } else {
                    start += stride;
                }
            }
            chunk = if short { (chunk - 1).min(characters.len() / 2) } else { chunk / 2 };
        }
        if !progress {
            break;
        }
    }
    characters.into_iter().collect()
}

fn report(case: usize, seed: usize, path: &Path, mutations: &[Mutation], text: &str, found: Finding) -> ! {
    let smallest = quietly(|| shrink(text, found.kind));
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fuzz");
    std::fs::create_dir_all(&folder).expect("create fuzz folder");
    let saved = folder.join(format!("case_{}.lib", case));
    std::fs::write(&saved, &smallest).expect("write smallest failing text");
    panic!(
        "fuzz case {} (seed {}), seed text {} {}: {}: {}\nmutations: {:?}\nsmallest failing text ({} bytes, saved to {}):\n{:?}",
        case,
        SEED,
        seed,
        path.display(),
        found.kind,
        found.detail,
        mutations,
        smallest.len(),
        saved.display(),
        smallest
    );
}

// PROPERTIES

#[test]
fn mutated_libraries_never_panic_and_round_trip() {
    let seeds = seed_texts();
    let mut whole = Vec::new();
    for (number, (path, text)) in seeds.iter().enumerate() {
        match examine(text) {
            Ok(Outcome::Parsed) => whole.push(number),
            Ok(Outcome::Rejected { .. }) => {}
            Err(found) => report(0, number, path, &[], text, found),
        }
    }
    assert!(!whole.is_empty(), "no seed parses as it stands");

    // Half the cases start from a seed that parses, so the writer sees more texts.
    let mut random = Random::new(SEED);
    let (mut cases, mut parsed, mut deep) = (0, 0, 0);
    while cases < CASES {
        let seed = if random.below(2) == 0 {
            whole[random.below(whole.len())]
        } else {
            random.below(seeds.len())
        };
        let mut bytes = seeds[seed].1.as_bytes().to_vec();
        let count = if random.below(2) == 0 { 1 } else { random.between(2, 5) };
        let mut mutations = Vec::with_capacity(count);
        for _ in 0..count {
            let mutation = pick(&mut random, bytes.len(), &seeds);
            apply(&mutation, &mut bytes, &seeds);
            mutations.push(mutation);
        }

        // A byte edit can split a multi-byte character; that becomes U+FFFD.
        let text = String::from_utf8_lossy(&bytes).into_owned();
        cases += 1;
        match examine(&text) {
            Ok(Outcome::Parsed) => parsed += 1,
            Ok(Outcome::Rejected { deep: true }) => deep += 1,
            Ok(Outcome::Rejected { deep: false }) => {}
            Err(found) => report(cases, seed, &seeds[seed].0, &mutations, &text, found),
        }
    }

    println!("fuzz: {} cases, {} parsed, seed {}", cases, parsed, SEED);
    assert_eq!(cases, CASES);
    assert!(parsed > 0, "no mutated text parsed");
    assert!(parsed < cases, "every mutated text parsed");
    assert!(deep > 0, "no mutated text went past the nesting limit");
}

fn finite(random: &mut Random) -> f64 {
    loop {
        let mut bits = random.next();
        // half the draws keep the exponent near the plain range 1e-4 to 1e15
        if random.below(2) == 0 {
            let exponent = random.between(1023 - 20, 1023 + 57) as u64;
            bits = (bits & 0x800f_ffff_ffff_ffff) | (exponent << 52);
        }
        let value = f64::from_bits(bits);
        if value.is_finite() {
            return value;
        }
    }
}

fn number_survives(value: f64) {
    let text = format_number(value);
    let back = parse_number(&text).unwrap_or_else(|| panic!("{:e} printed as {:?} does not parse", value, text));
    assert_eq!(back.to_bits(), value.to_bits(), "{:e} printed as {:?} reads back as {:e}", value, text, back);

    let made = Value::number(value);
    assert_eq!(made.text, text);
    assert!(!made.quoted);
    assert_eq!(made.number.map(f64::to_bits), Some(value.to_bits()));

    let source = format!("library (x) {{ a : {} ; }}", text);
    let library = parse_checked(&source, NAME).unwrap_or_else(|error| panic!("{}", error));
    let read = library.simple("a").expect("attribute a");
    assert_eq!((read.text.as_str(), read.quoted), (text.as_str(), false), "{}", source);
    assert_eq!(read.number.map(f64::to_bits), Some(value.to_bits()), "{}", source);
    let written = write(&library);
    assert!(written.contains(&format!("\ta : {};\n", text)), "{:?}", written);
    let again = parse_checked(&written, NAME).unwrap_or_else(|error| panic!("{}", error));
    assert_eq!(first_difference(&library, &again), None);
    assert_eq!(write(&again), written);
}

#[test]
fn printed_numbers_read_back_to_the_same_bits() {
    let edges = [
        0.0,
        -0.0,
        f64::from_bits(1),
        -f64::from_bits(1),
        f64::MIN_POSITIVE,
        f64::MAX,
        f64::MIN,
        f64::EPSILON,
        1e-4,
        f64::from_bits(1e-4f64.to_bits() - 1),
        1e15,
        f64::from_bits(1e15f64.to_bits() - 1),
        -1e15,
        0.1,
        1.0,
        123_456_789_012_345.67,
    ];
    for value in edges {
        number_survives(value);
    }

    let mut random = Random::new(SEED);
    let mut count = 0;
    while count < NUMBERS {
        number_survives(finite(&mut random));
        count += 1;
    }
    assert_eq!(count, NUMBERS);
}

// FIXED CASES

fn nested(depth: usize) -> String {
    format!("library (x) {{\n{}{}}}\n", "a(){".repeat(depth - 1), "}".repeat(depth - 1))
}

#[test]
fn nesting_at_the_limit_round_trips() {
    assert_eq!(examine(&nested(MAX_DEPTH)).expect("no finding"), Outcome::Parsed);
}

#[test]
fn nesting_one_past_the_limit_is_an_error() {
    let error = parse_checked(&nested(MAX_DEPTH + 1), NAME).expect_err("one past the limit");
    assert!(error.message.contains(&format!("nested more than {} deep", MAX_DEPTH)), "{}", error);
    assert_eq!(examine(&nested(MAX_DEPTH + 1)).expect("no finding"), Outcome::Rejected { deep: true });
}

#[test]
fn unclosed_nesting_thousands_deep_is_an_error() {
    let text = format!("library (x) {{\n{}", "a(){".repeat(5_000));
    assert_eq!(examine(&text).expect("no finding"), Outcome::Rejected { deep: true });
}

#[test]
fn garbled_and_empty_texts_are_errors() {
    for text in ["", "\u{feff}library (x) { }", "library (x) { a : \"b ; }", "library (x) { a : 1 ; }}"] {
        assert!(matches!(examine(text), Ok(Outcome::Rejected { deep: false })), "{:?}", text);
    }
}

/// Seventeen indexes of sixteen entries: the row count, 16^16, does not fit
/// in a usize. It overflowed, a panic in debug and an accepted empty values()
/// in release.
#[test]
fn row_count_past_usize_is_an_error() {
    let mut text = String::from("library (x) {\n\tlu_table_template (t) {\n");
    let entries = vec!["1"; 16].join(", ");
    for number in 1..=17 {
        text.push_str(&format!("\t\tindex_{} (\"{}\");\n", number, entries));
    }
    text.push_str("\t}\n\tcell (c) {\n\t\tpin (p) {\n\t\t\ttiming () {\n\t\t\t\tcell_rise (t) {\n\t\t\t\t\tvalues ();\n");
    text.push_str("\t\t\t\t}\n\t\t\t}\n\t\t}\n\t}\n}\n");
    let error = parse_checked(&text, NAME).expect_err("rows past usize");
    assert!(error.message.starts_with("cell_rise has 0 value rows"), "{}", error);
    assert_eq!(examine(&text).expect("no finding"), Outcome::Rejected { deep: false });

    let fits = text.replacen("\t\tindex_17", "\t\tindex_x", 1);
    let error = parse_checked(&fits, NAME).expect_err("16^15 rows wanted, none given");
    assert!(error.message.contains(&format!("expected {}", 16usize.pow(15))), "{}", error);
}
