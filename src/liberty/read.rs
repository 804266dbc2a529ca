//! Liberty reader: groups, attributes and lookup tables.

/// One Liberty group with its simple and complex attributes in file order.
#[derive(Clone, Debug, Default)]
pub struct Group {
    pub kind: String,
    pub arguments: Vec<String>,
    pub attributes: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn group(&self, kind: &str, name: &str) -> Result<&Group, String> {
        self.groups
            .iter()
            .find(|group| group.kind == kind && group.arguments.first().map(String::as_str) == Some(name))
            .ok_or_else(|| format!("{} {:?} has no {kind} ({name:?})", self.kind, self.arguments))
    }

    pub fn attribute(&self, name: &str) -> Option<&[String]> {
        self.attributes.iter().find(|(key, _)| key == name).map(|(_, values)| values.as_slice())
    }

    /// A simple attribute that holds one number.
    pub fn scalar(&self, name: &str) -> Result<f64, String> {
        match self.attribute(name) {
            Some([value]) => value.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or(format!("{name} is not a number: {value:?}")),
            _ => Err(format!("{} {:?} has no {name}", self.kind, self.arguments)),
        }
    }

    /// A simple attribute that holds one word or string.
    pub fn text(&self, name: &str) -> Option<&str> {
        match self.attribute(name) {
            Some([value]) => Some(value),
            _ => None,
        }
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
pub fn parse(text: &str) -> Result<Group, String> {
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

pub fn numbers(list: &str) -> Result<Vec<f64>, String> {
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

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// rows follow index_1
    pub values: Vec<Vec<f64>>,
}

/// The first timing group of `pin` of `cell` that `wanted` accepts.
pub fn timing_group<'a>(library: &'a Group, cell: &str, pin: &str, wanted: impl Fn(&Group) -> bool) -> Result<&'a Group, String> {
    library
        .group("cell", cell)?
        .group("pin", pin)?
        .groups
        .iter()
        .find(|group| group.kind == "timing" && wanted(group))
        .ok_or(format!("pin {pin} of {cell} has no such timing group"))
}

/// One table of a timing group, indexed by its template where it has no index of its own.
pub fn table(library: &Group, timing: &Group, name: &str) -> Result<Table, String> {
    let table = timing.groups.iter().find(|group| group.kind == name).ok_or(format!("no {name} table"))?;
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
    Ok(Table { index_1, index_2, values })
}
