// Liberty of pesto_inv_1 against a separate ngspice testbench

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const CELL: &str = "pesto_inv_1";
const LIBERTY: &str = "build/lib/pesto__tt_025C_1v80.lib";

// Corner tt_025C_1v80
const PROCESS: &str = "tt";
const VDD: f64 = 1.8;
const TEMPERATURE: f64 = 25.0;

// Grid point, 0-based into index_1 (input transition) and index_2 (load)
const TRANSITION_INDEX: usize = 3;
const LOAD_INDEX: usize = 3;

/// Tight enough that a factor of 2, or a table filled from the other output edge, fails.
const TOLERANCE: f64 = 0.03;

// Input edge delay and settling time after each edge, ns
const EDGE_DELAY: f64 = 0.2;
const HOLD: f64 = 2.0;

/// One Liberty group with its simple and complex attributes in file order.
#[derive(Debug, Default)]
struct Group {
    kind: String,
    arguments: Vec<String>,
    attributes: Vec<(String, Vec<String>)>,
    groups: Vec<Group>,
}

impl Group {
    fn group(&self, kind: &str, name: &str) -> Result<&Group, String> {
        self.groups
            .iter()
            .find(|group| group.kind == kind && group.arguments.first().map(String::as_str) == Some(name))
            .ok_or_else(|| format!("{} {:?} has no {kind} ({name:?})", self.kind, self.arguments))
    }

    fn attribute(&self, name: &str) -> Option<&[String]> {
        self.attributes.iter().find(|(key, _)| key == name).map(|(_, values)| values.as_slice())
    }
}

#[derive(Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if c == '\\' {
            // Line continuation inside a values list
            chars.next();
            while chars.next_if(|c| *c == '\r' || *c == ' ' || *c == '\t').is_some() {}
            if chars.next() != Some('\n') {
                return Err("backslash not at the end of a line".into());
            }
        } else if c == '/' {
            chars.next();
            if chars.next() != Some('*') {
                return Err("stray '/'".into());
            }
            let mut previous = ' ';
            loop {
                match chars.next() {
                    Some('/') if previous == '*' => break,
                    Some(c) => previous = c,
                    None => return Err("unterminated comment".into()),
                }
            }
        } else if c == '"' {
            chars.next();
            let mut text = String::new();
            loop {
                match chars.next() {
                    Some('"') => break,
                    Some(c) => text.push(c),
                    None => return Err("unterminated string".into()),
                }
            }
            tokens.push(Token::Text(text));
        } else if "(){}:;,".contains(c) {
            chars.next();
            tokens.push(Token::Mark(c));
        } else {
            let mut word = String::new();
            while let Some(c) = chars.next_if(|c| !c.is_whitespace() && !"(){}:;,\"\\/".contains(*c)) {
                word.push(c);
            }
            tokens.push(Token::Word(word));
        }
    }
    Ok(tokens)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
}

impl Parser {
    fn next(&mut self) -> Result<&Token, String> {
        let token = self.tokens.get(self.at).ok_or("unexpected end of file")?;
        self.at += 1;
        Ok(token)
    }

    fn expect(&mut self, mark: char) -> Result<(), String> {
        match self.next()? {
            Token::Mark(c) if *c == mark => Ok(()),
            other => Err(format!("expected '{mark}', found {other:?}")),
        }
    }

    fn value(&mut self) -> Result<String, String> {
        match self.next()? {
            Token::Word(word) | Token::Text(word) => Ok(word.clone()),
            other => Err(format!("expected a value, found {other:?}")),
        }
    }

    // Statements up to the closing brace of the enclosing group
    fn body(&mut self, group: &mut Group) -> Result<(), String> {
        loop {
            let name = match self.next()? {
                Token::Mark('}') => return Ok(()),
                Token::Word(word) => word.clone(),
                other => return Err(format!("expected a name in {}, found {other:?}", group.kind)),
            };
            match self.next()? {
                Token::Mark(':') => {
                    let value = self.value()?;
                    self.expect(';')?;
                    group.attributes.push((name, vec![value]));
                }
                Token::Mark('(') => {
                    let arguments = self.arguments()?;
                    match self.next()? {
                        Token::Mark(';') => group.attributes.push((name, arguments)),
                        Token::Mark('{') => {
                            let mut inner = Group { kind: name, arguments, ..Group::default() };
                            self.body(&mut inner)?;
                            group.groups.push(inner);
                        }
                        other => return Err(format!("expected ';' or '{{' after {name} (...), found {other:?}")),
                    }
                }
                other => return Err(format!("expected ':' or '(' after {name}, found {other:?}")),
            }
        }
    }

    fn arguments(&mut self) -> Result<Vec<String>, String> {
        let mut arguments = Vec::new();
        if self.tokens.get(self.at) == Some(&Token::Mark(')')) {
            self.at += 1;
            return Ok(arguments);
        }
        loop {
            arguments.push(self.value()?);
            match self.next()? {
                Token::Mark(',') => continue,
                Token::Mark(')') => return Ok(arguments),
                other => return Err(format!("expected ',' or ')', found {other:?}")),
            }
        }
    }
}

/// The single top-level group of a Liberty file.
fn parse_liberty(text: &str) -> Result<Group, String> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0 };
    let kind = match parser.next()? {
        Token::Word(word) => word.clone(),
        other => return Err(format!("expected a group, found {other:?}")),
    };
    parser.expect('(')?;
    let arguments = parser.arguments()?;
    parser.expect('{')?;
    let mut library = Group { kind, arguments, ..Group::default() };
    parser.body(&mut library)?;
    if parser.at != parser.tokens.len() {
        return Err("text after the library group".into());
    }
    Ok(library)
}

fn numbers(list: &str) -> Result<Vec<f64>, String> {
    list.split(',')
        .map(|item| item.trim().parse::<f64>().ok().filter(|v| v.is_finite()).ok_or(format!("not a number: {item:?}")))
        .collect()
}

fn index(group: &Group, name: &str) -> Result<Option<Vec<f64>>, String> {
    match group.attribute(name) {
        None => Ok(None),
        Some([list]) => numbers(list).map(Some),
        Some(other) => Err(format!("{name} has {} lists", other.len())),
    }
}

#[derive(Debug)]
struct Table {
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    /// rows follow index_1
    values: Vec<Vec<f64>>,
}

/// The timing tables of one output pin of one cell, by table name.
fn timing_tables(text: &str, cell: &str, pin: &str) -> Result<BTreeMap<String, Table>, String> {
    let library = parse_liberty(text)?;
    let timing = library
        .group("cell", cell)?
        .group("pin", pin)?
        .groups
        .iter()
        .find(|group| group.kind == "timing")
        .ok_or(format!("pin {pin} of {cell} has no timing group"))?;

    let mut tables = BTreeMap::new();
    for name in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
        let table = timing
            .groups
            .iter()
            .find(|group| group.kind == name)
            .ok_or(format!("{cell} pin {pin} has no {name} table"))?;
        let template_name = table.arguments.first().ok_or(format!("{name} names no template"))?;
        let template = library.group("lu_table_template", template_name)?;

        // A table's own index overrides its template
        let index_1 = match index(table, "index_1")? {
            Some(list) => list,
            None => index(template, "index_1")?.ok_or(format!("{template_name} has no index_1"))?,
        };
        let index_2 = match index(table, "index_2")? {
            Some(list) => list,
            None => index(template, "index_2")?.ok_or(format!("{template_name} has no index_2"))?,
        };

        let values = table
            .attribute("values")
            .ok_or(format!("{name} has no values"))?
            .iter()
            .map(|row| numbers(row))
            .collect::<Result<Vec<_>, _>>()?;
        if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
            return Err(format!("{name} is not {} by {}", index_1.len(), index_2.len()));
        }
        tables.insert(name.to_string(), Table { index_1, index_2, values });
    }
    Ok(tables)
}

/// Testbench with a rising then a falling input edge on a PULSE source, each
/// held for `hold` after its ramp. Times in ns, load in pF.
fn testbench(models: &Path, netlist: &Path, transition: f64, load: f64, hold: f64) -> Result<String, String> {
    let text = std::fs::read_to_string(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let ports: Vec<&str> = text
        .lines()
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .find(|words| words.len() > 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == CELL)
        .ok_or(format!("{}: no .subckt {CELL}", netlist.display()))?
        .split_off(2);
    let nodes = ports
        .iter()
        .map(|port| match *port {
            "A" => Ok("drive"),
            "Y" => Ok("sense"),
            "VPWR" | "VPB" => Ok("rail"),
            "VGND" | "VNB" => Ok("0"),
            other => Err(format!("{CELL} has an unexpected port {other}")),
        })
        .collect::<Result<Vec<_>, _>>()?;

    // Full swing of a ramp whose 20 % to 80 % time is the table's transition
    let ramp = transition / 0.6;
    let period = 2.0 * (ramp + hold);
    let stop = EDGE_DELAY + period;
    let (low, middle, high) = (0.2 * VDD, 0.5 * VDD, 0.8 * VDD);

    let mut deck = format!("* {CELL} crosscheck, {transition} ns input, {load} pF load\n");
    deck += &format!(".lib \"{}\" {PROCESS}\n", models.display());
    deck += &format!(".include \"{}\"\n", netlist.display());
    deck += &format!(".temp {TEMPERATURE}\n\n");
    deck += &format!("vrail rail 0 {VDD}\n");
    deck += &format!("vdrive drive 0 PULSE(0 {VDD} {EDGE_DELAY}n {ramp}n {ramp}n {hold}n {period}n)\n");
    deck += &format!("cload sense 0 {load}p\n");
    deck += &format!("xdut {} {CELL}\n\n", nodes.join(" "));
    deck += &format!(".tran 1p {stop}n 0 1p\n");
    deck += &format!(".meas tran fall_delay trig v(drive) val={middle} rise=1 targ v(sense) val={middle} fall=1\n");
    deck += &format!(".meas tran rise_delay trig v(drive) val={middle} fall=1 targ v(sense) val={middle} rise=1\n");
    deck += &format!(".meas tran fall_slew trig v(sense) val={high} fall=1 targ v(sense) val={low} fall=1\n");
    deck += &format!(".meas tran rise_slew trig v(sense) val={low} rise=1 targ v(sense) val={high} rise=1\n");
    deck += ".end\n";
    Ok(deck)
}

/// Values of `.meas` lines such as `fall_delay = 8.01e-11 targ= ...`, in seconds.
fn measurements(output: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    let mut found = BTreeMap::new();
    for line in output.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim().to_ascii_lowercase();
        if !names.contains(&name.as_str()) {
            continue;
        }
        let text = rest.split_whitespace().next().unwrap_or("");
        let value = text
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or(format!("measurement {name} is unreadable: {line:?}"))?;
        if found.insert(name.clone(), value).is_some() {
            return Err(format!("measurement {name} printed twice"));
        }
    }
    for name in names {
        if !found.contains_key(*name) {
            return Err(format!("measurement {name} is missing"));
        }
    }
    Ok(found)
}

/// Runs the testbench in its own folder under build/crosscheck and returns the
/// folder with the measurements in seconds.
fn simulate(root: &Path, transition: f64, load: f64, hold: f64) -> (PathBuf, BTreeMap<String, f64>) {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A");
    let models = Path::new(&pdk).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(models.is_file(), "{} does not exist", models.display());
    let netlist = root.join("build/extracted").join(format!("{CELL}.spice"));
    assert!(netlist.is_file(), "{} does not exist", netlist.display());
    let deck = testbench(&models, &netlist, transition, load, hold).unwrap_or_else(|e| panic!("{e}"));

    let folder = root.join("build/crosscheck").join(format!("{CELL}.{}.{load}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap_or_else(|e| panic!("{}: {e}", folder.display()));
    std::fs::write(folder.join("deck.sp"), &deck).unwrap();

    // A local start-up file, which ngspice reads in place of one in HOME. It
    // asks for one thread, since ngspice otherwise sets two for its device models.
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();

    // Run
    let run = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap_or_else(|e| panic!("cannot start ngspice: {e}"));
    let stdout = String::from_utf8_lossy(&run.stdout);
    let stderr = String::from_utf8_lossy(&run.stderr);
    std::fs::write(folder.join("ngspice.log"), format!("{stdout}\n{stderr}")).unwrap();
    assert!(
        run.status.success(),
        "ngspice exited with {} (deck and log in {}):\n{stderr}",
        run.status,
        folder.display()
    );
    let names = ["fall_delay", "rise_delay", "fall_slew", "rise_slew"];
    let measured = measurements(&stdout, &names)
        .unwrap_or_else(|e| panic!("{e} (deck and log in {}):\n{stderr}", folder.display()));
    (folder, measured)
}

/// The tt Liberty, which pesto characterise must have written.
fn read_liberty(root: &Path) -> (PathBuf, String) {
    let liberty = root.join(LIBERTY);
    let text = std::fs::read_to_string(&liberty)
        .unwrap_or_else(|e| panic!("{}: {e} (run pesto characterise first)", liberty.display()));
    (liberty, text)
}

#[test]
fn inverter_tables_match_a_separate_testbench() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let (liberty, text) = read_liberty(&root);
    let tables = timing_tables(&text, CELL, "Y").unwrap_or_else(|e| panic!("{}: {e}", liberty.display()));

    let cell_rise = &tables["cell_rise"];
    let transition = *cell_rise.index_1.get(TRANSITION_INDEX).expect("index_1 too short for the grid point");
    let load = *cell_rise.index_2.get(LOAD_INDEX).expect("index_2 too short for the grid point");
    let table = |name: &str| {
        let table = &tables[name];
        assert_eq!(
            (table.index_1[TRANSITION_INDEX], table.index_2[LOAD_INDEX]),
            (transition, load),
            "{name} is indexed differently from cell_rise"
        );
        table.values[TRANSITION_INDEX][LOAD_INDEX]
    };

    // The edges must differ by well over the tolerance, or a swapped table could pass
    let delay_ratio = table("cell_rise") / table("cell_fall");
    let slew_ratio = table("rise_transition") / table("fall_transition");
    for (what, ratio) in [("cell_rise / cell_fall", delay_ratio), ("rise_transition / fall_transition", slew_ratio)] {
        assert!(
            (ratio - 1.0).abs() > 2.0 * TOLERANCE,
            "{what} is {ratio:.3} at this point, too close to 1 to tell the edges apart"
        );
    }

    let (folder, measured) = simulate(&root, transition, load, HOLD);

    // Compare
    let pairs = [
        ("cell_fall", "fall_delay"),
        ("cell_rise", "rise_delay"),
        ("fall_transition", "fall_slew"),
        ("rise_transition", "rise_slew"),
    ];
    let mut misses = Vec::new();
    println!("{CELL} at {transition} ns input transition and {load} pF load");
    for (name, measurement) in pairs {
        let expected = table(name);
        let found = measured[measurement] * 1e9;
        let error = (found - expected) / expected;
        println!("{name:16} table {expected:.6} ns, testbench {found:.6} ns, {:+.2} %", 100.0 * error);
        if error.abs() > TOLERANCE {
            misses.push(format!("{name}: table {expected} ns, testbench {found:.6} ns ({:+.1} %)", 100.0 * error));
        }
    }
    assert!(misses.is_empty(), "outside {} %:\n{}", 100.0 * TOLERANCE, misses.join("\n"));

    // Keep the run folder only when something failed
    let _ = std::fs::remove_dir_all(&folder);
}

/// The slower output edge at max_capacitance, driven by the slowest input
/// ramp, must take the largest transition of 1.5 ns, less what rounding the load
/// down to four figures gives away.
#[test]
fn largest_load_gives_the_largest_transition() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let (liberty, text) = read_liberty(&root);
    let library = parse_liberty(&text).unwrap_or_else(|e| panic!("{}: {e}", liberty.display()));
    let pin = library.group("cell", CELL).and_then(|cell| cell.group("pin", "Y")).unwrap();
    let load = match pin.attribute("max_capacitance") {
        Some([value]) => value.parse::<f64>().unwrap_or_else(|_| panic!("max_capacitance {value:?} is not a number")),
        other => panic!("pin Y has max_capacitance {other:?}"),
    };

    // The output edges take about 3 ns at this load, so each input level is held for 6 ns
    let (folder, measured) = simulate(&root, 1.5, load, 6.0);
    let slowest = measured["rise_slew"].max(measured["fall_slew"]) * 1e9;
    println!("{CELL} at max_capacitance {load} pF: slower output transition {slowest:.4} ns");
    assert!((1.5 * (1.0 - TOLERANCE)..=1.5 * 1.005).contains(&slowest), "slower output transition {slowest} ns at {load} pF");
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn table_reader_reads_a_snippet_and_rejects_garbage() {
    let snippet = r#"
library ("demo") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("demo_timing") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell ("demo_inv") {
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                /* delays, ns */
                cell_rise ("demo_timing") {
                    values ("1, 2, 3", \
                    "4, 5, 6");
                }
                cell_fall ("demo_timing") {
                    index_2 ("0.002, 0.02, 0.2");
                    values ("0.1, 0.2, 0.3", "0.4, 0.5, -0.6e-1");
                }
                rise_transition ("demo_timing") {
                    values ("7, 8, 9", "10, 11, 12");
                }
                fall_transition ("demo_timing") {
                    values ("13, 14, 15", "16, 17, 18");
                }
            }
        }
    }
}
"#;
    let tables = timing_tables(snippet, "demo_inv", "Y").unwrap();
    assert_eq!(tables["cell_rise"].index_1, vec![0.01, 0.1]);
    assert_eq!(tables["cell_rise"].index_2, vec![0.001, 0.01, 0.1]);
    assert_eq!(tables["cell_rise"].values, vec![vec![1.0, 2.0, 3.0], vec![4.0, 5.0, 6.0]]);
    assert_eq!(tables["cell_fall"].index_2, vec![0.002, 0.02, 0.2]);
    assert_eq!(tables["cell_fall"].values[1][2], -0.06);
    assert_eq!(tables["fall_transition"].values[1][0], 16.0);
    assert!(timing_tables(snippet, "demo_nand", "Y").is_err());

    // A file cut off inside a table
    let cut = &snippet[..snippet.find("\"4, 5").unwrap() + 4];
    let error = timing_tables(cut, "demo_inv", "Y").unwrap_err();
    assert!(error.contains("unterminated"), "{error}");
}
