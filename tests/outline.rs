use pesto::outline::{area_limit, check, lef_size};

const LIMITS: &str = "signoff/pesto.limits.toml";

fn read(path: &str) -> String {
    std::fs::read_to_string(path).unwrap()
}

fn lef(size: &str) -> String {
    format!("MACRO cell\n    CLASS CORE ;\n    {size}\nEND cell\n")
}

fn limits(max: &str) -> String {
    format!("[[spec]]\nname = \"inv_area\"\nfigure = \"pesto_inv_1.area_um2\"\nmax = {max}\n\n[[spec]]\nname = \"other\"\nmax = 1\n")
}

// Committed views against the locked rows

#[test]
fn committed_cells_fit_their_area_rows() {
    for (cell, row, area) in [("pesto_inv_1", "inv_area", 3.7536), ("pesto_mux2i_1", "mux2i_area", 10.0096)] {
        let found = check(&read(&format!("views/lef/{cell}.lef")), &read(LIMITS), row).unwrap();
        assert!((found - area).abs() < 1e-9, "{cell}: {found}");
    }
}

// Limits

#[test]
fn outline_at_the_limit_passes_and_one_grid_step_past_fails() {
    assert_eq!(check(&lef("SIZE 1.380 BY 2.720 ;"), &limits("3.7536"), "inv_area").unwrap(), 3.7536);
    assert!(check(&lef("SIZE 1.385 BY 2.720 ;"), &limits("3.7536"), "inv_area").is_err());
    assert!(check(&lef("SIZE 1.380 BY 2.725 ;"), &limits("3.7536"), "inv_area").is_err());
}

#[test]
fn rows_are_told_apart() {
    assert_eq!(area_limit(&limits("3.7536"), "inv_area").unwrap(), 3.7536);
    assert_eq!(area_limit(&limits("3.7536"), "other").unwrap(), 1.0);
    assert!(check(&lef("SIZE 1.380 BY 2.720 ;"), &limits("3.7536"), "other").is_err());
}

// Missing and garbled input

#[test]
fn garbled_or_missing_input_fails() {
    for size in ["", "SIZE 1.380 2.720 ;", "SIZE x BY 2.720 ;", "SIZE -1.380 BY 2.720 ;", "SIZE 1.380 BY 2.720 ;\n    SIZE 1.380 BY 2.720 ;"] {
        assert!(lef_size(&lef(size)).is_err(), "{size:?}");
    }
    assert!(area_limit(&limits("3.7536"), "mux2i_area").is_err());
    assert!(area_limit(&limits("big"), "inv_area").is_err());
    assert!(area_limit("[[spec]]\nname = \"inv_area\"\n", "inv_area").is_err());
    assert!(area_limit("[[spec]]\nname = \"inv_area\"\nmax = 1\nmax = 2\n", "inv_area").is_err());
}
