// Z3 version pin

/// Major, minor and build number of the z3-solver wheel that `make setup` installs.
pub const Z3_PIN: &str = "5.5.0";

/// Compares a Z3 version with the pin. The library reports a fourth number
/// (the revision, 5.5.0.0 for the pinned wheel), which is not part of the pin.
pub fn compare(found: &str, pinned: &str) -> Result<(), String> {
    let pin = parse(pinned, 3..=3)
        .ok_or_else(|| format!("z3 pin '{pinned}' is not major.minor.build"))?;
    let library = parse(found, 3..=4).ok_or_else(|| {
        format!("z3 library version '{found}' is not major.minor.build[.revision], pinned {pinned}")
    })?;

    if library[..3] == pin[..] {
        Ok(())
    } else {
        Err(format!(
            "z3 library is {found} but pesto is pinned to {pinned}; run make setup and rebuild"
        ))
    }
}

/// Compares the loaded libz3 with [`Z3_PIN`].
pub fn check() -> Result<(), String> {
    // Builds with a git description append it after a space.
    let full = z3::full_version();
    let found = full.split_whitespace().next().unwrap_or("");
    compare(found, Z3_PIN)
}

fn parse(text: &str, parts: std::ops::RangeInclusive<usize>) -> Option<Vec<u32>> {
    let mut numbers = Vec::new();
    for field in text.split('.') {
        if field.is_empty() || !field.bytes().all(|byte| byte.is_ascii_digit()) {
            return None;
        }
        numbers.push(field.parse().ok()?);
    }
    parts.contains(&numbers.len()).then_some(numbers)
}
