//! Logic function of each cell output, read from the cell's Verilog model.

use std::collections::{BTreeMap, BTreeSet};

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Const(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    /// select ? one : zero
    Mux(Box<Expr>, Box<Expr>, Box<Expr>),
}

#[derive(Clone, Copy, PartialEq)]
enum Operator {
    Atom,
    And,
    Or,
    Xor,
}

impl Expr {
    /// Value under an input state. A pin that the state leaves out is an
    /// error naming that pin.
    pub fn eval(&self, state: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Const(value) => *value,
            Expr::Pin(name) => *state.get(name).ok_or_else(|| format!("pin {name} has no value"))?,
            Expr::Not(a) => !a.eval(state)?,
            Expr::And(a, b) => a.eval(state)? & b.eval(state)?,
            Expr::Or(a, b) => a.eval(state)? | b.eval(state)?,
            Expr::Xor(a, b) => a.eval(state)? ^ b.eval(state)?,
            Expr::Mux(select, one, zero) => {
                let select = select.eval(state)?;
                let one = one.eval(state)?;
                let zero = zero.eval(state)?;
                if select {
                    one
                } else {
                    zero
                }
            }
        })
    }

    /// The expression as a Liberty `function` value. Operands that mix
    /// operators are always parenthesised, because Liberty binds `^` tighter
    /// than `&` while Verilog does the opposite.
    pub fn liberty(&self) -> String {
        self.render().0
    }

    /// Pins read by the expression, sorted and without repeats.
    pub fn pins(&self) -> Vec<String> {
        let mut pins = BTreeSet::new();
        self.collect_pins(&mut pins);
        pins.into_iter().collect()
    }

    fn collect_pins(&self, pins: &mut BTreeSet<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Pin(name) => {
                pins.insert(name.clone());
            }
            Expr::Not(a) => a.collect_pins(pins),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect_pins(pins);
                b.collect_pins(pins);
            }
            Expr::Mux(select, one, zero) => {
                select.collect_pins(pins);
                one.collect_pins(pins);
                zero.collect_pins(pins);
            }
        }
    }

    fn render(&self) -> (String, Operator) {
        match self {
            Expr::Const(value) => ((if *value { "1" } else { "0" }).to_string(), Operator::Atom),
            Expr::Pin(name) => (name.clone(), Operator::Atom),
            Expr::Not(a) => match a.render() {
                (text, Operator::Atom) => (format!("!{text}"), Operator::Atom),
                (text, _) => (format!("!({text})"), Operator::Atom),
            },
            Expr::And(a, b) => (format!("{}&{}", a.operand(Operator::And), b.operand(Operator::And)), Operator::And),
            Expr::Or(a, b) => (format!("{}|{}", a.operand(Operator::Or), b.operand(Operator::Or)), Operator::Or),
            Expr::Xor(a, b) => (format!("{}^{}", a.operand(Operator::Xor), b.operand(Operator::Xor)), Operator::Xor),
            Expr::Mux(select, one, zero) => {
                let selected = Expr::And(select.clone(), one.clone());
                let deselected = Expr::And(Box::new(Expr::Not(select.clone())), zero.clone());
                Expr::Or(Box::new(selected), Box::new(deselected)).render()
            }
        }
    }

    fn operand(&self, parent: Operator) -> String {
        match self.render() {
            (text, operator) if operator == Operator::Atom || operator == parent => text,
            (text, _) => format!("({text})"),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Model {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, Expr)>,
    /// Three-state outputs and the condition under which each is driven
    pub enables: BTreeMap<String, Expr>,
}

impl Model {
    /// Whether `output` is driven in `state`.
    pub fn driven(&self, output: &str, state: &BTreeMap<String, bool>) -> Result<bool, String> {
        match self.enables.get(output) {
            Some(enable) => enable.eval(state),
            None => Ok(true),
        }
    }
}

/// Reads a cell's Verilog model and returns the function of every output in
/// terms of the inputs. Only single-bit inputs, outputs and wires driven by
/// `assign` statements and the gate primitives are understood, and anything
/// else is refused with an error that gives its line. An output may also be
/// driven by one of the three-state primitives (bufif0, bufif1, notif0,
/// notif1), and nothing in the model may read it.
pub fn read_model(text: &str) -> Result<Model, String> {
    let tokens = lex(text)?;
    check_parentheses(&tokens)?;
    if tokens[0].0 == Token::End {
        return Err("empty file: no module found".to_string());
    }
    let mut parser = Parser { tokens, position: 0, source: Source::default() };
    parser.module()?;
    parser.source.resolve()
}

// Tokens

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Number(String),
    Symbol(&'static str),
    End,
}

const SYMBOLS: &[&str] = &[
    "~^", "^~", "~&", "~|", "&&", "||", "==", "!=", "<=", ">=", "<<", ">>", "=>", "*>", "(", ")", ",", ";", "=", "~",
    "!", "&", "|", "^", "?", ":", "[", "]", "{", "}", "#", "@", ".", "+", "-", "*", "/", "%", "<", ">",
];

const OTHER_OPERATORS: &[&str] = &["~&", "~|", "==", "!=", "<=", ">=", "<<", ">>", "+", "-", "*", "/", "%", "<", ">"];

const GATES: &[&str] = &["not", "buf", "and", "or", "nand", "nor", "xor", "xnor"];

const THREE_STATE: &[&str] = &["bufif0", "bufif1", "notif0", "notif1"];

const OTHER_PRIMITIVES: &[&str] = &[
    "nmos", "pmos", "cmos", "rnmos", "rpmos", "rcmos", "tran", "tranif0",
    "tranif1", "rtran", "rtranif0", "rtranif1", "pullup", "pulldown",
];

const KEYWORDS: &[&str] = &[
    "module", "macromodule", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "always", "initial",
    "specify", "endspecify", "specparam", "begin", "end", "if", "else", "case", "casex", "casez", "endcase", "default",
    "for", "while", "repeat", "forever", "function", "endfunction", "task", "endtask", "parameter", "localparam",
    "defparam", "generate", "endgenerate", "genvar", "integer", "real", "realtime", "time", "event", "signed",
    "supply0", "supply1", "tri", "tri0", "tri1", "triand", "trior", "trireg", "wand", "wor", "uwire", "strong0",
    "strong1", "pull0", "pull1", "weak0", "weak1", "highz0", "highz1", "small", "medium", "large", "primitive",
    "endprimitive", "table", "endtable", "posedge", "negedge", "edge", "fork", "join", "wait", "disable", "force",
    "release", "deassign", "automatic", "scalared", "vectored",
];

fn is_keyword(word: &str) -> bool {
    KEYWORDS.contains(&word) || GATES.contains(&word) || THREE_STATE.contains(&word) || OTHER_PRIMITIVES.contains(&word)
}

fn describe(token: &Token) -> String {
    match token {
        Token::Word(word) => format!("`{word}`"),
        Token::Number(number) => format!("`{number}`"),
        Token::Symbol(symbol) => format!("`{symbol}`"),
        Token::End => "the end of the file".to_string(),
    }
}

fn starts(rest: &[char], text: &str) -> bool {
    text.chars().enumerate().all(|(offset, c)| rest.get(offset) == Some(&c))
}

fn lex(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let word_char = |c: char| c.is_ascii_alphanumeric() || c == '_' || c == '$';
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut index = 0;
    while index < chars.len() {
        let c = chars[index];
        let rest = &chars[index..];

        // Space and comments
        if c == '\n' {
            line += 1;
            index += 1;
            continue;
        }
        if c.is_whitespace() {
            index += 1;
            continue;
        }
        if starts(rest, "//") {
            while index < chars.len() && chars[index] != '\n' {
                index += 1;
            }
            continue;
        }
        if starts(rest, "/*") {
            let opened = line;
            index += 2;
            loop {
                if index >= chars.len() {
                    return Err(format!("line {opened}: comment `/*` is never closed"));
                }
                if starts(&chars[index..], "*/") {
                    index += 2;
                    break;
                }
                if chars[index] == '\n' {
                    line += 1;
                }
                index += 1;
            }
            continue;
        }

        // Compiler directives
        if c == '`' {
            let start = index + 1;
            index = start;
            while index < chars.len() && word_char(chars[index]) {
                index += 1;
            }
            let directive: String = chars[start..index].iter().collect();
            match directive.as_str() {
                "timescale" | "default_nettype" => {
                    while index < chars.len() && chars[index] != '\n' {
                        index += 1;
                    }
                }
                "celldefine" | "endcelldefine" => {}
                _ => return Err(format!("line {line}: compiler directive `{directive} is not understood")),
            }
            continue;
        }

        // Names and numbers
        if c.is_ascii_alphabetic() || c == '_' {
            let start = index;
            while index < chars.len() && word_char(chars[index]) {
                index += 1;
            }
            tokens.push((Token::Word(chars[start..index].iter().collect()), line));
            continue;
        }
        if c.is_ascii_digit() || c == '\'' {
            let start = index;
            while index < chars.len() && (word_char(chars[index]) || chars[index] == '\'' || chars[index] == '?') {
                index += 1;
            }
            tokens.push((Token::Number(chars[start..index].iter().collect()), line));
            continue;
        }
        if c == '\\' {
            return Err(format!("line {line}: escaped identifiers are not understood"));
        }

        // Operators and punctuation
        match SYMBOLS.iter().find(|symbol| starts(rest, symbol)) {
            Some(symbol) => {
                tokens.push((Token::Symbol(symbol), line));
                index += symbol.len();
            }
            None => return Err(format!("line {line}: character {c:?} is not understood")),
        }
    }
    tokens.push((Token::End, line));
    Ok(tokens)
}

/// Parentheses must close within the statement that opens them.
fn check_parentheses(tokens: &[(Token, usize)]) -> Result<(), String> {
    let mut open = Vec::new();
    for (token, line) in tokens {
        match token {
            Token::Symbol("(") => open.push(*line),
            Token::Symbol(")") => {
                open.pop().ok_or_else(|| format!("line {line}: unbalanced parentheses: `)` has no matching `(`"))?;
            }
            Token::Symbol(";") | Token::End => {
                if let Some(opened) = open.first() {
                    return Err(format!("line {opened}: unbalanced parentheses: `(` is never closed"));
                }
            }
            _ => {}
        }
    }
    Ok(())
}

// Declarations and drivers

#[derive(Clone, Copy, PartialEq)]
enum Kind {
    Input,
    Output,
    Wire,
}

struct Net {
    kind: Kind,
    line: usize,
    wire_declared: bool,
}

#[derive(Default)]
struct Source {
    name: String,
    header: Vec<(String, usize)>,
    nets: BTreeMap<String, Net>,
    inputs: Vec<String>,
    outputs: Vec<String>,
    drivers: BTreeMap<String, (Expr, usize)>,
    enables: BTreeMap<String, Expr>,
    reads: Vec<(String, usize)>,
}

impl Source {
    /// A port may also be declared a wire once, as in Verilog-1995 style
    /// models. Every other repeat is refused.
    fn declare(&mut self, name: String, kind: Kind, line: usize) -> Result<(), String> {
        match self.nets.get_mut(&name) {
            None => {
                self.nets.insert(name.clone(), Net { kind, line, wire_declared: kind == Kind::Wire });
            }
            Some(net) if kind == Kind::Wire && net.kind != Kind::Wire && !net.wire_declared => {
                net.wire_declared = true;
                return Ok(());
            }
            Some(net) if kind != Kind::Wire && net.kind == Kind::Wire => net.kind = kind,
            Some(net) => return Err(format!("line {line}: `{name}` is declared twice (first on line {})", net.line)),
        }
        match kind {
            Kind::Input => self.inputs.push(name),
            Kind::Output => self.outputs.push(name),
            Kind::Wire => {}
        }
        Ok(())
    }

    fn drive(&mut self, name: String, expr: Expr, line: usize) -> Result<(), String> {
        if let Some((_, first)) = self.drivers.get(&name) {
            return Err(format!("line {line}: `{name}` is driven twice (first on line {first})"));
        }
        self.drivers.insert(name, (expr, line));
        Ok(())
    }

    fn resolve(self) -> Result<Model, String> {
        // Names
        for (name, line) in &self.reads {
            if !self.nets.contains_key(name) {
                return Err(format!("line {line}: undeclared identifier `{name}`"));
            }
        }
        for (name, (_, line)) in &self.drivers {
            match self.nets.get(name).map(|net| net.kind) {
                None => return Err(format!("line {line}: undeclared identifier `{name}` is driven")),
                Some(Kind::Input) => return Err(format!("line {line}: input `{name}` is driven inside the model")),
                _ => {}
            }
        }

        // Port list
        let mut listed = BTreeSet::new();
        for (name, line) in &self.header {
            if !listed.insert(name) {
                return Err(format!("line {line}: port `{name}` is listed twice in the module header"));
            }
            if !matches!(self.nets.get(name).map(|net| net.kind), Some(Kind::Input | Kind::Output)) {
                return Err(format!(
                    "line {line}: port `{name}` in the module header is not declared as an input or output"
                ));
            }
        }
        for name in self.inputs.iter().chain(&self.outputs) {
            if !listed.contains(name) {
                let net = &self.nets[name];
                let direction = if net.kind == Kind::Input { "input" } else { "output" };
                return Err(format!("line {}: {direction} `{name}` is missing from the module header", net.line));
            }
        }

        // Three-state nets
        for (name, _) in &self.enables {
            let line = self.drivers[name].1;
            if self.nets[name].kind != Kind::Output {
                return Err(format!("line {line}: three-state net `{name}` is not an output"));
            }
            if let Some((_, read)) = self.reads.iter().find(|(read, _)| read == name) {
                return Err(format!("line {read}: three-state output `{name}` is read inside the model"));
            }
        }

        // Drivers
        if self.outputs.is_empty() {
            return Err(format!("module {} has no outputs", self.name));
        }
        for (name, net) in &self.nets {
            if self.drivers.contains_key(name) {
                continue;
            }
            match net.kind {
                Kind::Output => return Err(format!("line {}: output `{name}` is never driven", net.line)),
                Kind::Wire => return Err(format!("line {}: wire `{name}` is undriven", net.line)),
                Kind::Input => {}
            }
        }

        // Wire substitution
        let mut done = BTreeMap::new();
        for name in self.drivers.keys() {
            self.net(name, &mut done, &mut Vec::new())?;
        }
        let outputs = self.outputs.iter().map(|name| (name.clone(), done[name].clone())).collect();
        let mut enables = BTreeMap::new();
        for (name, enable) in &self.enables {
            enables.insert(name.clone(), self.substitute(enable, &mut done, &mut Vec::new())?);
        }
        Ok(Model { name: self.name, inputs: self.inputs, outputs, enables })
    }

    fn net(&self, name: &str, done: &mut BTreeMap<String, Expr>, path: &mut Vec<String>) -> Result<Expr, String> {
        if self.nets[name].kind == Kind::Input {
            return Ok(Expr::Pin(name.to_string()));
        }
        if let Some(expr) = done.get(name) {
            return Ok(expr.clone());
        }
        if let Some(start) = path.iter().position(|net| net == name) {
            let mut cycle = path[start..].to_vec();
            cycle.push(name.to_string());
            return Err(format!("combinational loop: {}", cycle.join(" -> ")));
        }
        path.push(name.to_string());
        let expr = self.substitute(&self.drivers[name].0, done, path)?;
        path.pop();
        done.insert(name.to_string(), expr.clone());
        Ok(expr)
    }

    fn substitute(
        &self,
        expr: &Expr,
        done: &mut BTreeMap<String, Expr>,
        path: &mut Vec<String>,
    ) -> Result<Expr, String> {
        if let Expr::Pin(name) = expr {
            return self.net(name, done, path);
        }
        let mut inner = |a: &Expr| self.substitute(a, done, path).map(Box::new);
        Ok(match expr {
            Expr::Const(value) => Expr::Const(*value),
            Expr::Pin(_) => unreachable!(),
            Expr::Not(a) => Expr::Not(inner(a)?),
            Expr::And(a, b) => Expr::And(inner(a)?, inner(b)?),
            Expr::Or(a, b) => Expr::Or(inner(a)?, inner(b)?),
            Expr::Xor(a, b) => Expr::Xor(inner(a)?, inner(b)?),
            Expr::Mux(select, one, zero) => Expr::Mux(inner(select)?, inner(one)?, inner(zero)?),
        })
    }
}

// Statements

struct Parser {
    tokens: Vec<(Token, usize)>,
    position: usize,
    source: Source,
}

impl Parser {
    fn peek(&self) -> &Token {
        &self.tokens[self.position].0
    }

    fn line(&self) -> usize {
        self.tokens[self.position].1
    }

    fn advance(&mut self) -> Token {
        let token = self.tokens[self.position].0.clone();
        if token != Token::End {
            self.position += 1;
        }
        token
    }

    fn error(&self, message: impl std::fmt::Display) -> String {
        format!("line {}: {message}", self.line())
    }

    fn at(&self, symbol: &str) -> bool {
        matches!(self.peek(), Token::Symbol(found) if *found == symbol)
    }

    fn at_word(&self, word: &str) -> bool {
        matches!(self.peek(), Token::Word(found) if found == word)
    }

    fn accept(&mut self, symbol: &str) -> bool {
        let found = self.at(symbol);
        if found {
            self.advance();
        }
        found
    }

    fn expect(&mut self, symbol: &str) -> Result<(), String> {
        if self.accept(symbol) {
            return Ok(());
        }
        match self.peek() {
            Token::Symbol(found) if OTHER_OPERATORS.contains(found) => {
                Err(self.error(format!("operator `{found}` is not understood")))
            }
            found => Err(self.error(format!("expected `{symbol}`, found {}", describe(found)))),
        }
    }

    fn name(&mut self, what: &str) -> Result<String, String> {
        match self.peek().clone() {
            Token::Word(word) if !is_keyword(&word) => {
                self.advance();
                Ok(word)
            }
            Token::Word(word) => Err(self.error(format!("`{word}` is a keyword, not a {what}"))),
            other => Err(self.error(format!("expected a {what}, found {}", describe(&other)))),
        }
    }

    fn refuse_vector(&self, name: &str) -> Result<(), String> {
        if self.at("[") {
            return Err(
                self.error(format!("vector or bus `{name}[...]` is not understood; every net must be a single bit"))
            );
        }
        Ok(())
    }

    fn module(&mut self) -> Result<(), String> {
        // Header
        if !self.at_word("module") {
            return Err(self.error(format!("expected `module`, found {}", describe(self.peek()))));
        }
        self.advance();
        self.source.name = self.name("module name")?;
        if self.accept("(") && !self.accept(")") {
            loop {
                if let Token::Word(word) = self.peek() {
                    if ["input", "output", "inout"].contains(&word.as_str()) {
                        return Err(self.error(format!(
                            "`{word}` in the module header is not understood; list port names there and declare them in the body"
                        )));
                    }
                }
                let line = self.line();
                let port = self.name("port name")?;
                self.refuse_vector(&port)?;
                self.source.header.push((port, line));
                if self.accept(")") {
                    break;
                }
                self.expect(",")?;
            }
        }
        self.expect(";")?;

        // Body
        loop {
            let word = match self.peek().clone() {
                Token::Word(word) => word,
                Token::End => return Err(self.error("`endmodule` is missing")),
                other => {
                    return Err(self.error(format!("statement starting with {} is not understood", describe(&other))))
                }
            };
            match word.as_str() {
                "endmodule" => {
                    self.advance();
                    break;
                }
                "input" => self.ports(Kind::Input)?,
                "output" => self.ports(Kind::Output)?,
                "wire" => self.wires()?,
                "assign" => self.assign()?,
                gate if GATES.contains(&gate) || THREE_STATE.contains(&gate) => self.gates()?,
                "module" | "macromodule" => return Err(self.error("a second module starts before `endmodule`")),
                "inout" => {
                    return Err(self.error("`inout` ports are not understood; a model has inputs and outputs only"))
                }
                "reg" => {
                    return Err(self.error("`reg` is not understood; outputs and wires are driven by `assign` or gates"))
                }
                "always" => {
                    return Err(self.error("`always` block is not understood; the model must be combinational nets"))
                }
                "specify" => {
                    return Err(
                        self.error("`specify` block is not understood; the characteriser writes the timing itself")
                    )
                }
                primitive if OTHER_PRIMITIVES.contains(&primitive) => {
                    return Err(self.error(format!("primitive `{primitive}` is not understood")))
                }
                keyword if is_keyword(keyword) => {
                    return Err(self.error(format!("statement starting with `{keyword}` is not understood")))
                }
                other => return Err(self.error(format!("unknown primitive or module instance `{other}`"))),
            }
        }

        // Nothing after the module
        match self.peek().clone() {
            Token::End => Ok(()),
            Token::Word(word) if word == "module" || word == "macromodule" => {
                self.advance();
                let name = match self.peek() {
                    Token::Word(name) => format!(" `{name}`"),
                    _ => String::new(),
                };
                Err(self.error(format!("a second module{name} is not understood; a model holds one module")))
            }
            other => Err(self.error(format!("{} after `endmodule` is not understood", describe(&other)))),
        }
    }

    fn ports(&mut self, kind: Kind) -> Result<(), String> {
        self.advance();
        if self.at_word("wire") {
            self.advance();
        }
        if self.at_word("reg") {
            return Err(self.error("`reg` is not understood; outputs and wires are driven by `assign` or gates"));
        }
        if self.at("[") {
            return Err(self.error("vector port is not understood; every port must be a single bit"));
        }
        loop {
            let line = self.line();
            let name = self.name("port name")?;
            self.refuse_vector(&name)?;
            self.source.declare(name, kind, line)?;
            if self.accept(";") {
                return Ok(());
            }
            self.expect(",")?;
        }
    }

    fn wires(&mut self) -> Result<(), String> {
        self.advance();
        if self.at("[") {
            return Err(self.error("bus wire is not understood; every wire must be a single bit"));
        }
        loop {
            let line = self.line();
            let name = self.name("wire name")?;
            self.refuse_vector(&name)?;
            if self.at("=") {
                return Err(self.error(format!(
                    "`wire {name} = ...` is not understood; declare the wire and drive it with `assign`"
                )));
            }
            self.source.declare(name, Kind::Wire, line)?;
            if self.accept(";") {
                return Ok(());
            }
            self.expect(",")?;
        }
    }

    fn assign(&mut self) -> Result<(), String> {
        self.advance();
        if self.at("#") {
            return Err(self.error("delays are not understood"));
        }
        loop {
            let line = self.line();
            if self.at("{") {
                return Err(self.error("concatenation is not understood"));
            }
            let target = self.name("net name")?;
            self.refuse_vector(&target)?;
            self.expect("=")?;
            let expr = self.expression()?;
            self.source.drive(target, expr, line)?;
            if self.accept(";") {
                return Ok(());
            }
            self.expect(",")?;
        }
    }

    fn gates(&mut self) -> Result<(), String> {
        let Token::Word(gate) = self.advance() else { unreachable!() };
        if self.at("#") {
            return Err(self.error("delays are not understood"));
        }
        loop {
            if let Token::Word(_) = self.peek() {
                let instance = self.name("instance name")?;
                if self.at("[") {
                    return Err(self.error(format!("instance array `{instance}[...]` is not understood")));
                }
            }
            let line = self.line();
            self.expect("(")?;
            let output = self.name("net name")?;
            self.refuse_vector(&output)?;
            let mut inputs = Vec::new();
            while self.accept(",") {
                inputs.push(self.expression()?);
            }
            self.expect(")")?;

            if THREE_STATE.contains(&gate.as_str()) {
                let [data, control]: [Expr; 2] = inputs
                    .try_into()
                    .map_err(|_| format!("line {line}: `{gate}` takes one output, one data input and one control input"))?;
                let expr = if gate.starts_with("not") { Expr::Not(Box::new(data)) } else { data };
                let enable = if gate.ends_with('0') { Expr::Not(Box::new(control)) } else { control };
                self.source.enables.insert(output.clone(), enable);
                self.source.drive(output, expr, line)?;
                if self.accept(";") {
                    return Ok(());
                }
                self.expect(",")?;
                continue;
            }

            let single = gate == "not" || gate == "buf";
            if single && inputs.len() != 1 {
                return Err(format!("line {line}: `{gate}` takes one output and exactly one input here"));
            }
            if !single && inputs.len() < 2 {
                return Err(format!("line {line}: `{gate}` needs an output and at least two inputs"));
            }
            let mut inputs = inputs.into_iter();
            let first = inputs.next().unwrap();
            let combine = |a: Expr, b: Expr| match gate.as_str() {
                "and" | "nand" => Expr::And(Box::new(a), Box::new(b)),
                "or" | "nor" => Expr::Or(Box::new(a), Box::new(b)),
                _ => Expr::Xor(Box::new(a), Box::new(b)),
            };
            let joined = inputs.fold(first, combine);
            let expr = match gate.as_str() {
                "buf" | "and" | "or" | "xor" => joined,
                _ => Expr::Not(Box::new(joined)),
            };
            self.source.drive(output, expr, line)?;

            if self.accept(";") {
                return Ok(());
            }
            self.expect(",")?;
        }
    }

    // Expressions, loosest binding first

    fn expression(&mut self) -> Result<Expr, String> {
        let condition = self.logical_or()?;
        if !self.accept("?") {
            return Ok(condition);
        }
        let one = self.expression()?;
        self.expect(":")?;
        let zero = self.expression()?;
        Ok(Expr::Mux(Box::new(condition), Box::new(one), Box::new(zero)))
    }

    fn logical_or(&mut self) -> Result<Expr, String> {
        let mut expr = self.logical_and()?;
        while self.accept("||") {
            expr = Expr::Or(Box::new(expr), Box::new(self.logical_and()?));
        }
        Ok(expr)
    }

    fn logical_and(&mut self) -> Result<Expr, String> {
        let mut expr = self.bitwise_or()?;
        while self.accept("&&") {
            expr = Expr::And(Box::new(expr), Box::new(self.bitwise_or()?));
        }
        Ok(expr)
    }

    fn bitwise_or(&mut self) -> Result<Expr, String> {
        let mut expr = self.bitwise_xor()?;
        while self.accept("|") {
            expr = Expr::Or(Box::new(expr), Box::new(self.bitwise_xor()?));
        }
        Ok(expr)
    }

    fn bitwise_xor(&mut self) -> Result<Expr, String> {
        let mut expr = self.bitwise_and()?;
        loop {
            if self.accept("^") {
                expr = Expr::Xor(Box::new(expr), Box::new(self.bitwise_and()?));
            } else if self.accept("~^") || self.accept("^~") {
                expr = Expr::Not(Box::new(Expr::Xor(Box::new(expr), Box::new(self.bitwise_and()?))));
            } else {
                return Ok(expr);
            }
        }
    }

    fn bitwise_and(&mut self) -> Result<Expr, String> {
        let mut expr = self.unary()?;
        while self.accept("&") {
            expr = Expr::And(Box::new(expr), Box::new(self.unary()?));
        }
        Ok(expr)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        if self.accept("~") || self.accept("!") {
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        self.primary()
    }

    fn primary(&mut self) -> Result<Expr, String> {
        let line = self.line();
        match self.peek().clone() {
            Token::Symbol("(") => {
                self.advance();
                let expr = self.expression()?;
                self.expect(")")?;
                Ok(expr)
            }
            Token::Number(number) => {
                let value = match number.to_ascii_lowercase().as_str() {
                    "1'b0" => false,
                    "1'b1" => true,
                    _ => {
                        return Err(self
                            .error(format!("number `{number}` is not understood; constants are written 1'b0 or 1'b1")))
                    }
                };
                self.advance();
                Ok(Expr::Const(value))
            }
            Token::Word(word) if !is_keyword(&word) => {
                self.advance();
                self.refuse_vector(&word)?;
                if self.at("(") {
                    return Err(self.error(format!("function call `{word}(...)` is not understood")));
                }
                self.source.reads.push((word.clone(), line));
                Ok(Expr::Pin(word))
            }
            Token::Symbol("{") => Err(self.error("concatenation is not understood")),
            other => Err(self.error(format!("expected an operand, found {}", describe(&other)))),
        }
    }
}
