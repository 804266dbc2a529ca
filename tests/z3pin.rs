use pesto::z3pin::{check, compare, Z3_PIN};

#[test]
fn loaded_library_matches_pin() {
    assert_eq!(check(), Ok(()));
    assert!(z3::full_version().starts_with(Z3_PIN));
}

#[test]
fn equal_versions_pass() {
    assert_eq!(compare("5.5.0", "5.5.0"), Ok(()));
    assert_eq!(compare("5.5.0.0", "5.5.0"), Ok(()));
}

#[test]
fn newer_library_fails() {
    for found in ["5.5.1", "5.5.1.0", "5.6.0", "6.5.0"] {
        let message = compare(found, "5.5.0").unwrap_err();
        assert!(message.contains(found) && message.contains("5.5.0"), "{message}");
    }
}

#[test]
fn older_library_fails() {
    for (found, pinned) in [("5.5.0", "5.5.1"), ("5.4.0", "5.5.0"), ("4.13.3.0", "5.5.0")] {
        let message = compare(found, pinned).unwrap_err();
        assert!(message.contains(found) && message.contains(pinned), "{message}");
    }
}

#[test]
fn garbled_version_fails() {
    for found in ["", "5.5", "5.5.x", "5..0", "5.5.0.", "5.5.0.0.0", "Z3 5.5.0", "+5.5.0"] {
        assert!(compare(found, "5.5.0").is_err(), "{found:?} was accepted");
    }
    assert!(compare("5.5.0", "5.5").is_err());
    assert!(compare("5.5.0", "5.5.0.0").is_err());
}
