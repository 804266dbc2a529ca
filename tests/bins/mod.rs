//! Where one bin of a model card applies, for the tests that read cards of the kit's models

#[derive(Debug)]
pub struct Bin {
    pub model: &'static str,
    pub name: &'static str,
    /// Drawn length and width in um, from the lower limit up to but not including the upper
    pub length: (f64, f64),
    pub width: (f64, f64),
}

/// The card whose bin holds a device of this model and size.
pub fn find<'a, T>(cards: &'a [T], bin: fn(&T) -> &Bin, model: &str, length: f64, width: f64) -> Result<&'a T, String> {
    let inside = |value: f64, (low, high): (f64, f64)| low <= value && value < high;
    cards
        .iter()
        .find(|card| {
            let bin = bin(card);
            bin.model == model && inside(length, bin.length) && inside(width, bin.width)
        })
        .ok_or(format!("no card for {model} at l={length} w={width}"))
}
