use std::path::{Path, PathBuf};

use pesto::outline::{area_limit, check, lef_size};

const LIMITS: &str = "signoff/pesto.limits.toml";

fn read(path: &str) -> String {
    std::fs::read_to_string(path).unwrap()
}

// A one-macro LEF file holding `size` as its SIZE statement, in a folder of the test's own
fn lef(test: &str, size: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("outline").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("cell.lef");
    let text = format!("VERSION 5.7 ;\nMACRO cell\n    CLASS CORE ;\n    {size}\n    SITE unithd ;\nEND cell\nEND LIBRARY\n");
    std::fs::write(&path, text).unwrap();
    path
}

fn limits(max: &str) -> String {
    format!("[[spec]]\nname = \"inv_area\"\nfigure = \"pesto_inv_1.area_um2\"\nmax = {max}\n\n[[spec]]\nname = \"other\"\nmax = 1\n")
}

// Committed views against the locked rows

#[test]
fn committed_cells_fit_their_area_rows() {
    for (cell, row, area) in [("pesto_inv_1", "inv_area", 3.7536), ("pesto_mux2i_1", "mux2i_area", 10.0096)] {
        let found = check(Path::new(&format!("views/lef/{cell}.lef")), &read(LIMITS), row).unwrap();
        assert!((found - area).abs() < 1e-9, "{cell}: {found}");
    }
}

// Limits

#[test]
fn outline_at_the_limit_passes_and_one_grid_step_past_fails() {
    assert_eq!(check(&lef("at", "SIZE 1.380 BY 2.720 ;"), &limits("3.7536"), "inv_area").unwrap(), 3.7536);
    assert!(check(&lef("wide", "SIZE 1.385 BY 2.720 ;"), &limits("3.7536"), "inv_area").is_err());
    assert!(check(&lef("tall", "SIZE 1.380 BY 2.725 ;"), &limits("3.7536"), "inv_area").is_err());
}

#[test]
fn rows_are_told_apart() {
    assert_eq!(area_limit(&limits("3.7536"), "inv_area").unwrap(), 3.7536);
    assert_eq!(area_limit(&limits("3.7536"), "other").unwrap(), 1.0);
    assert!(check(&lef("other", "SIZE 1.380 BY 2.720 ;"), &limits("3.7536"), "other").is_err());
}

// Missing and garbled input

#[test]
fn garbled_or_missing_lef_fails() {
    let cases = [
        ("none", ""),
        ("no_by", "SIZE 1.380 2.720 ;"),
        ("word", "SIZE x BY 2.720 ;"),
        ("negative", "SIZE -1.380 BY 2.720 ;"),
        ("zero", "SIZE 0 BY 2.720 ;"),
    ];
    for (test, size) in cases {
        assert!(lef_size(&lef(test, size)).is_err(), "{size:?}");
    }
    assert!(lef_size(Path::new("views/lef/no_such_cell.lef")).is_err());
}

#[test]
fn garbled_or_missing_limits_fail() {
    assert!(area_limit(&limits("3.7536"), "mux2i_area").is_err());
    assert!(area_limit(&limits("\"big\""), "inv_area").is_err());
    assert!(area_limit(&limits("big"), "inv_area").is_err());
    assert!(area_limit(&limits("-1.0"), "inv_area").is_err());
    assert!(area_limit("[[spec]]\nname = \"inv_area\"\n", "inv_area").is_err());
    assert!(area_limit("[[spec]]\nname = \"inv_area\"\nmax = 1\nmax = 2\n", "inv_area").is_err());
    assert!(area_limit("[[spec]]\nname = \"inv_area\"\nmax = 1\n[[spec]]\nname = \"inv_area\"\nmax = 2\n", "inv_area").is_err());
    assert!(area_limit("kind = \"cells\"\n", "inv_area").is_err());
}

// A LEF with two SIZE statements is ambiguous, but lef21 keeps the last one
// and reports no error. Listed in tests/misses.md.
#[test]
#[ignore = "listed miss: lef21 reads a repeated SIZE without error"]
fn repeated_size_fails() {
    let path = lef("twice", "SIZE 1.380 BY 2.720 ;\n    SIZE 0.460 BY 2.720 ;");
    assert!(lef_size(&path).is_err(), "read {:?}", lef_size(&path));
}
