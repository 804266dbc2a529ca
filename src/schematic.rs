//! Reader for the transistor-level cell schematics in cells/.

use std::collections::HashMap;
use std::fmt;

pub const GRID_NM: i64 = 5; // manufacturing grid

const KIT: &str = "sky130_fd_pr";
const SUPPLY_PORTS: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Kind {
    Nmos,
    Pmos,
}

impl Kind {
    fn body(self) -> &'static str {
        match self {
            Kind::Nmos => "VNB",
            Kind::Pmos => "VPB",
        }
    }

    fn label(self) -> &'static str {
        match self {
            Kind::Nmos => "nmos",
            Kind::Pmos => "pmos",
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub width_nm: i64, // per finger
    pub length_nm: i64,
    pub fingers: u32,
    pub multiplier: u32,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Schematic {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub path: String,
}

#[derive(Debug, PartialEq)]
pub struct SchematicError {
    pub path: String,
    pub line: usize,
    pub message: String,
}

impl fmt::Display for SchematicError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}:{}: {}", self.path, self.line, self.message)
    }
}

impl std::error::Error for SchematicError {}

pub struct Limits {
    pub nmos_max_width_nm: i64,
    pub pmos_max_width_nm: i64,
    pub min_width_nm: i64,
    pub min_length_nm: i64,
    pub max_length_nm: i64,
}

impl Default for Limits {
    fn default() -> Limits {
        Limits {
            nmos_max_width_nm: 650,
            pmos_max_width_nm: 1000,
            min_width_nm: 420,
            min_length_nm: 150,
            max_length_nm: 500,
        }
    }
}

impl Limits {
    fn max_width(&self, kind: Kind) -> i64 {
        match kind {
            Kind::Nmos => self.nmos_max_width_nm,
            Kind::Pmos => self.pmos_max_width_nm,
        }
    }
}

pub fn read(path: &str, limits: &Limits) -> Result<Schematic, SchematicError> {
    match std::fs::read_to_string(path) {
        Ok(text) => parse(path, &text, limits),
        Err(cause) => Err(fail(path, 0, format!("cannot read the schematic: {cause}"))),
    }
}

pub fn parse(path: &str, text: &str, limits: &Limits) -> Result<Schematic, SchematicError> {
    let cards = split_cards(path, text)?;
    let mut header: Option<Header> = None;
    let mut closed = false;
    let mut ended = false;
    let mut devices: Vec<Device> = Vec::new();
    let mut names: HashMap<String, usize> = HashMap::new();

    for card in &cards {
        let first = card.tokens[0].text;
        let keyword = first.to_ascii_lowercase();

        if ended {
            return Err(fail(path, card.line, format!("'{first}' after .end")));
        }

        if keyword == ".subckt" {
            if let Some(earlier) = &header {
                let message = format!("more than one .subckt in the file (the first is on line {})", earlier.line);
                return Err(fail(path, card.line, message));
            }
            header = Some(read_header(path, card)?);
            continue;
        }

        let current = match &header {
            Some(current) if !closed => current,
            _ if keyword == ".end" && card.tokens.len() == 1 => {
                ended = true;
                continue;
            }
            _ => return Err(fail(path, card.line, format!("'{first}' appears outside the .subckt"))),
        };

        if keyword == ".ends" {
            match card.tokens.get(1..).unwrap_or_default() {
                [] => {}
                [name] if name.text.eq_ignore_ascii_case(&current.name) => {}
                [name] => {
                    let message = format!(".ends names {} but the .subckt is {}", name.text, current.name);
                    return Err(fail(path, name.line, message));
                }
                [_, extra, ..] => {
                    return Err(fail(path, extra.line, format!("unexpected '{}' after .ends", extra.text)));
                }
            }
            closed = true;
            continue;
        }

        if keyword.starts_with('.') {
            return Err(fail(path, card.line, format!("unknown card {first} inside the .subckt")));
        }

        let device = read_device(path, card, limits)?;
        if let Some(earlier) = names.insert(device.name.to_ascii_lowercase(), device.line) {
            let message = format!("device {} is already defined on line {earlier}", device.name);
            return Err(fail(path, device.line, message));
        }
        devices.push(device);
    }

    let Some(header) = header else {
        return Err(fail(path, 0, "no .subckt in the file"));
    };
    if !closed {
        return Err(fail(path, header.line, format!(".subckt {} has no .ends", header.name)));
    }
    if devices.is_empty() {
        return Err(fail(path, header.line, format!(".subckt {} contains no device", header.name)));
    }

    check_nets(path, &header, &devices)?;

    Ok(Schematic {
        name: header.name,
        ports: header.ports.iter().map(|port| port.text.to_string()).collect(),
        devices,
        path: path.to_string(),
    })
}

struct Token<'a> {
    text: &'a str,
    line: usize,
}

struct Card<'a> {
    line: usize,
    tokens: Vec<Token<'a>>,
}

struct Header<'a> {
    name: String,
    line: usize,
    ports: Vec<Token<'a>>,
}

fn fail(path: &str, line: usize, message: impl Into<String>) -> SchematicError {
    SchematicError { path: path.to_string(), line, message: message.into() }
}

fn split_cards<'a>(path: &str, text: &'a str) -> Result<Vec<Card<'a>>, SchematicError> {
    let mut cards: Vec<Card<'a>> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }

        // continuation
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some(card) = cards.last_mut() else {
                return Err(fail(path, line, "continuation line with nothing to continue"));
            };
            card.tokens.extend(rest.split_whitespace().map(|text| Token { text, line }));
            continue;
        }

        let tokens = trimmed.split_whitespace().map(|text| Token { text, line }).collect();
        cards.push(Card { line, tokens });
    }
    Ok(cards)
}

fn read_header<'a>(path: &str, card: &Card<'a>) -> Result<Header<'a>, SchematicError> {
    let Some(name) = card.tokens.get(1) else {
        return Err(fail(path, card.line, ".subckt needs a cell name"));
    };
    if name.text.contains('=') {
        return Err(fail(path, name.line, ".subckt needs a cell name"));
    }

    // ports
    let mut ports: Vec<Token<'a>> = Vec::new();
    for token in &card.tokens[2..] {
        if token.text.contains('=') {
            let message = format!("subckt parameters are not supported ('{}')", token.text);
            return Err(fail(path, token.line, message));
        }
        if ports.iter().any(|port| port.text.eq_ignore_ascii_case(token.text)) {
            return Err(fail(path, token.line, format!("port {} is listed twice", token.text)));
        }
        ports.push(Token { text: token.text, line: token.line });
    }

    for supply in SUPPLY_PORTS {
        if !ports.iter().any(|port| port.text == supply) {
            let message = format!("port {supply} is missing from .subckt {}", name.text);
            return Err(fail(path, card.line, message));
        }
    }

    Ok(Header { name: name.text.to_string(), line: card.line, ports })
}

fn model_kind(model: &str) -> Option<Kind> {
    match model {
        "sky130_fd_pr__nfet_01v8" | "sky130_fd_pr__nfet_01v8_lvt" => Some(Kind::Nmos),
        "sky130_fd_pr__pfet_01v8" | "sky130_fd_pr__pfet_01v8_hvt" => Some(Kind::Pmos),
        _ => None,
    }
}

fn read_device(path: &str, card: &Card, limits: &Limits) -> Result<Device, SchematicError> {
    let name = card.tokens[0].text;
    if !matches!(name.chars().next(), Some('X' | 'x' | 'M' | 'm')) {
        let message = format!("unknown device {name}; only X and M transistor instances are allowed");
        return Err(fail(path, card.line, message));
    }

    // terminals and model
    let fixed = card.tokens.get(..6).filter(|fields| fields.iter().all(|field| !field.text.contains('=')));
    let Some([_, drain, gate, source, body, model]) = fixed else {
        let message = format!("device {name} needs drain, gate, source, body and model before its parameters");
        return Err(fail(path, card.line, message));
    };

    let model_name = model.text.to_ascii_lowercase();
    let Some(kind) = model_kind(&model_name) else {
        let message = match model_name.split_once("__") {
            Some((kit, _)) if kit != KIT => {
                format!("unknown kit {kit} in model {}; only {KIT} is known", model.text)
            }
            _ => format!("unknown device model {}", model.text),
        };
        return Err(fail(path, model.line, message));
    };

    if body.text != kind.body() {
        let message = format!("{} {name} has its body on {}; it must be {}", kind.label(), body.text, kind.body());
        return Err(fail(path, body.line, message));
    }

    // The body ports carry no li1, so a terminal there would be drawn floating
    if let Some(terminal) = [drain, gate, source].into_iter().find(|t| t.text == "VNB" || t.text == "VPB") {
        let message = format!("{} {name} has a terminal on the body port {}; only a body may use it", kind.label(), terminal.text);
        return Err(fail(path, terminal.line, message));
    }

    // parameters
    let mut width: Option<(String, usize)> = None;
    let mut length: Option<(String, usize)> = None;
    let mut fingers: Option<(String, usize)> = None;
    let mut multiplier: Option<(String, usize)> = None;
    for (text, line) in join_parameters(&card.tokens[6..]) {
        let pair =
            text.split_once('=').filter(|(key, value)| !key.is_empty() && !value.is_empty() && !value.contains('='));
        let Some((key, value)) = pair else {
            return Err(fail(path, line, format!("parameter '{text}' is not key=value")));
        };
        let slot = match key.to_ascii_lowercase().as_str() {
            "w" => &mut width,
            "l" => &mut length,
            "nf" => &mut fingers,
            "m" => &mut multiplier,
            _ => return Err(fail(path, line, format!("unknown parameter {key} on device {name}"))),
        };
        if slot.is_some() {
            return Err(fail(path, line, format!("parameter {key} is given twice on device {name}")));
        }
        *slot = Some((value.to_string(), line));
    }

    let Some((width_text, width_line)) = width else {
        return Err(fail(path, card.line, format!("device {name} has no w")));
    };
    let Some((length_text, length_line)) = length else {
        return Err(fail(path, card.line, format!("device {name} has no l")));
    };
    let fingers = match fingers {
        Some((text, line)) => {
            count(&text).ok_or_else(|| fail(path, line, format!("nf={text} is not a positive whole number")))?
        }
        None => 1,
    };
    let multiplier = match multiplier {
        Some((text, line)) => {
            count(&text).ok_or_else(|| fail(path, line, format!("m={text} is not a positive whole number")))?
        }
        None => 1,
    };

    let total_width =
        nanometres(&width_text).map_err(|why| fail(path, width_line, format!("w={width_text}: {why}")))?;
    let length_nm =
        nanometres(&length_text).map_err(|why| fail(path, length_line, format!("l={length_text}: {why}")))?;

    // grid
    let width_nm = match total_width {
        Some(total) if total % i64::from(fingers) == 0 => Some(total / i64::from(fingers)),
        _ => None,
    };
    let Some(width_nm) = width_nm.filter(|width| width % GRID_NM == 0) else {
        let message = if fingers == 1 {
            format!("w={width_text} is off the {GRID_NM} nm grid")
        } else {
            format!("w={width_text} split over nf={fingers} fingers is off the {GRID_NM} nm grid")
        };
        return Err(fail(path, width_line, message));
    };
    let Some(length_nm) = length_nm.filter(|length| length % GRID_NM == 0) else {
        return Err(fail(path, length_line, format!("l={length_text} is off the {GRID_NM} nm grid")));
    };

    // row limits
    let label = kind.label();
    let widest = limits.max_width(kind);
    if width_nm > widest {
        let message = format!("{label} {name} finger width {width_nm} nm is wider than the row holds ({widest} nm)");
        return Err(fail(path, width_line, message));
    }
    if width_nm < limits.min_width_nm {
        let narrowest = limits.min_width_nm;
        let message =
            format!("{label} {name} finger width {width_nm} nm is narrower than the row allows ({narrowest} nm)");
        return Err(fail(path, width_line, message));
    }
    if length_nm < limits.min_length_nm || length_nm > limits.max_length_nm {
        let (shortest, longest) = (limits.min_length_nm, limits.max_length_nm);
        let message = format!("{label} {name} length {length_nm} nm is outside the row's {shortest} to {longest} nm");
        return Err(fail(path, length_line, message));
    }

    Ok(Device {
        name: name.to_string(),
        model: model_name,
        kind,
        drain: drain.text.to_string(),
        gate: gate.text.to_string(),
        source: source.text.to_string(),
        body: body.text.to_string(),
        width_nm,
        length_nm,
        fingers,
        multiplier,
        line: card.line,
    })
}

/// Rejoins `key = value` written with spaces around the equals sign.
fn join_parameters(tokens: &[Token]) -> Vec<(String, usize)> {
    let mut joined = Vec::new();
    let mut index = 0;
    while index < tokens.len() {
        let line = tokens[index].line;
        let mut text = tokens[index].text.to_string();
        index += 1;
        if !text.contains('=') && index < tokens.len() && tokens[index].text.starts_with('=') {
            text.push_str(tokens[index].text);
            index += 1;
        }
        if text.ends_with('=') && index < tokens.len() {
            text.push_str(tokens[index].text);
            index += 1;
        }
        joined.push((text, line));
    }
    joined
}

fn count(text: &str) -> Option<u32> {
    if !text.bytes().all(|byte| byte.is_ascii_digit()) {
        return None;
    }
    text.parse().ok().filter(|&value| value > 0)
}

/// Converts a dimension to nanometres exactly, or `None` when it is not a
/// whole number of nanometres.
///
/// Our schematics give w and l in micrometres, so a bare number is read as
/// micrometres, unlike SPICE where it would be metres. A trailing `u` means
/// micrometres and a trailing `n` nanometres.
fn nanometres(text: &str) -> Result<Option<i64>, String> {
    const UNPARSABLE: &str = "not a number (write micrometres, with an optional u, or nanometres with n)";
    let lower = text.to_ascii_lowercase();
    let (number, scale) = if let Some(number) = lower.strip_suffix('u') {
        (number, 3)
    } else if let Some(number) = lower.strip_suffix('n') {
        (number, 0)
    } else {
        (lower.as_str(), 3)
    };

    // exponent
    let (mantissa, exponent) = match number.split_once('e') {
        Some((mantissa, exponent)) => {
            let digits = exponent.strip_prefix(['+', '-']).unwrap_or(exponent);
            if digits.is_empty() || digits.len() > 3 || !digits.bytes().all(|byte| byte.is_ascii_digit()) {
                return Err(UNPARSABLE.to_string());
            }
            let magnitude: i32 = digits.parse().map_err(|_| UNPARSABLE.to_string())?;
            (mantissa, if exponent.starts_with('-') { -magnitude } else { magnitude })
        }
        None => (number, 0),
    };

    // mantissa
    let mantissa = mantissa.strip_prefix('+').unwrap_or(mantissa);
    let (whole, fraction) = mantissa.split_once('.').unwrap_or((mantissa, ""));
    let digits_only = |part: &str| part.bytes().all(|byte| byte.is_ascii_digit());
    if (whole.is_empty() && fraction.is_empty()) || !digits_only(whole) || !digits_only(fraction) {
        return Err(UNPARSABLE.to_string());
    }
    let digits = format!("{whole}{fraction}");
    let digits = digits.trim_start_matches('0');
    if digits.is_empty() {
        return Ok(Some(0));
    }
    if digits.len() > 30 {
        return Err("too many digits".to_string());
    }
    let significand: i128 = digits.parse().map_err(|_| UNPARSABLE.to_string())?;

    // Scale by a power of ten in integers, so 0.655 is exactly 655 nm.
    let shift = exponent + scale - fraction.len() as i32;
    let too_large = || "too large".to_string();
    if shift >= 0 {
        let factor = 10i128.checked_pow(shift as u32).ok_or_else(too_large)?;
        let value = significand.checked_mul(factor).ok_or_else(too_large)?;
        return i64::try_from(value).map(Some).map_err(|_| too_large());
    }
    let places = shift.unsigned_abs();
    if places > 30 {
        return Ok(None);
    }
    let divisor = 10i128.pow(places);
    if significand % divisor != 0 {
        return Ok(None);
    }
    i64::try_from(significand / divisor).map(Some).map_err(|_| too_large())
}

fn check_nets(path: &str, header: &Header, devices: &[Device]) -> Result<(), SchematicError> {
    // Nets are matched exactly, but LVS folds case, so names that differ only in case are refused.
    let mut spellings: HashMap<String, (&str, usize)> = HashMap::new();
    let ports = header.ports.iter().map(|port| (port.text, port.line));
    let terminals = devices.iter().flat_map(|device| {
        [&device.drain, &device.gate, &device.source, &device.body].map(|net| (net.as_str(), device.line))
    });
    for (net, line) in ports.chain(terminals) {
        let (first, first_line) = *spellings.entry(net.to_ascii_lowercase()).or_insert((net, line));
        if first != net {
            let message = format!("nets {net} and {first} (line {first_line}) differ only in case");
            return Err(fail(path, line, message));
        }
    }

    // unused ports
    for port in &header.ports {
        let used = devices.iter().any(|device| {
            [&device.drain, &device.gate, &device.source, &device.body].iter().any(|net| *net == port.text)
        });
        if !used {
            let message = format!("port {} is not connected to any device", port.text);
            return Err(fail(path, port.line, message));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::nanometres;

    #[test]
    fn units() {
        assert_eq!(nanometres("0.65"), Ok(Some(650)));
        assert_eq!(nanometres("0.65u"), Ok(Some(650)));
        assert_eq!(nanometres("650n"), Ok(Some(650)));
        assert_eq!(nanometres("650N"), Ok(Some(650)));
        assert_eq!(nanometres("6.5e-1"), Ok(Some(650)));
        assert_eq!(nanometres(".15"), Ok(Some(150)));
        assert_eq!(nanometres("1e+06u"), Ok(Some(1_000_000_000)));
        assert_eq!(nanometres("0"), Ok(Some(0)));
    }

    #[test]
    fn exact_decimals() {
        assert_eq!(nanometres("0.655"), Ok(Some(655)));
        assert_eq!(nanometres("0.6553"), Ok(None));
        assert_eq!(nanometres("652.5n"), Ok(None));
        assert_eq!(nanometres("1e-40"), Ok(None));
    }

    #[test]
    fn garbage() {
        for text in ["", "u", "0.65um", "1meg", "-0.65", "0.6x5", "1e", "1e+", "1.2.3", "1e9999", "9e30"] {
            assert!(nanometres(text).is_err(), "{text} parsed");
        }
    }
}
