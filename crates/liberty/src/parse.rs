use std::path::Path;

use anyhow::Context;

use crate::ast::{Complex, Group, Item, Simple, Value};

#[derive(Clone, Debug, PartialEq, thiserror::Error)]
#[error("{file}:{line}:{column}: {message}")]
pub struct ParseError {
    pub file: String,
    pub line: usize,
    pub column: usize,
    pub message: String,
}

/// Reads a Liberty file and checks its units and table shapes.
pub fn parse_file(path: &Path) -> anyhow::Result<Group> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read Liberty file {}", path.display()))?;
    Ok(parse_checked(&text, &path.display().to_string())?)
}

/// Parses text and checks its units and table shapes.
pub fn parse_checked(text: &str, file: &str) -> Result<Group, ParseError> {
    let library = parse_str(text, file)?;
    crate::validate::validate(&library, file)?;
    Ok(library)
}

/// Parses one file whose only top-level item is the `library` group. Only
/// the grammar is checked.
pub fn parse_str(text: &str, file: &str) -> Result<Group, ParseError> {
    let tokens = Lexer::new(text, file).run()?;
    let mut parser = Parser { tokens, position: 0, file };
    parser.library()
}

// TOKENS

#[derive(Clone, Debug, PartialEq)]
enum Kind {
    Word(String),
    Quoted(String),
    OpenParen,
    CloseParen,
    OpenBrace,
    CloseBrace,
    Colon,
    Semicolon,
    Comma,
    End,
}

#[derive(Clone, Debug)]
struct Token {
    kind: Kind,
    line: usize,
    column: usize,
}

fn describe(kind: &Kind) -> String {
    match kind {
        Kind::Word(text) => format!("'{}'", text),
        Kind::Quoted(text) => format!("string \"{}\"", text),
        Kind::OpenParen => "'('".to_string(),
        Kind::CloseParen => "')'".to_string(),
        Kind::OpenBrace => "'{'".to_string(),
        Kind::CloseBrace => "'}'".to_string(),
        Kind::Colon => "':'".to_string(),
        Kind::Semicolon => "';'".to_string(),
        Kind::Comma => "','".to_string(),
        Kind::End => "end of file".to_string(),
    }
}

// LEXER

struct Lexer<'a> {
    bytes: &'a [u8],
    text: &'a str,
    file: &'a str,
    offset: usize,
    line: usize,
    column: usize,
}

fn is_word_byte(byte: u8) -> bool {
    !(byte.is_ascii_whitespace()
        || matches!(byte, b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' | b'"' | b'\\'))
}

impl<'a> Lexer<'a> {
    fn new(text: &'a str, file: &'a str) -> Lexer<'a> {
        Lexer { bytes: text.as_bytes(), text, file, offset: 0, line: 1, column: 1 }
    }

    fn error(&self, line: usize, column: usize, message: String) -> ParseError {
        ParseError { file: self.file.to_string(), line, column, message }
    }

    fn peek(&self, ahead: usize) -> Option<u8> {
        self.bytes.get(self.offset + ahead).copied()
    }

    fn advance(&mut self) {
        let byte = self.bytes[self.offset];
        self.offset += 1;
        if byte == b'\n' {
            self.line += 1;
            self.column = 1;
        } else if byte & 0xC0 != 0x80 {
            self.column += 1;
        }
    }

    /// Backslash, optional blanks and a line end; returns the length or None.
    fn continuation_length(&self) -> Option<usize> {
        let mut length = 1;
        while let Some(byte) = self.peek(length) {
            match byte {
                b' ' | b'\t' | b'\r' => length += 1,
                b'\n' => return Some(length + 1),
                _ => return None,
            }
        }
        None
    }

    fn run(mut self) -> Result<Vec<Token>, ParseError> {
        if self.text.starts_with('\u{feff}') {
            return Err(self.error(1, 1, "a byte-order mark begins the file; Liberty carries none".to_string()));
        }
        // a NUL would otherwise end a word unseen and be reported lines later
        let (mut line, mut column) = (1, 1);
        for character in self.text.chars() {
            match character {
                '\0' => return Err(self.error(line, column, "a NUL byte".to_string())),
                '\n' => {
                    line += 1;
                    column = 1;
                }
                _ => column += 1,
            }
        }
        let mut tokens = Vec::new();
        loop {
            self.skip_blanks()?;
            let (line, column) = (self.line, self.column);
            let byte = match self.peek(0) {
                Some(byte) => byte,
                None => {
                    tokens.push(Token { kind: Kind::End, line, column });
                    return Ok(tokens);
                }
            };
            let kind = match byte {
                b'(' => Kind::OpenParen,
                b')' => Kind::CloseParen,
                b'{' => Kind::OpenBrace,
                b'}' => Kind::CloseBrace,
                b':' => Kind::Colon,
                b';' => Kind::Semicolon,
                b',' => Kind::Comma,
                b'"' => {
                    let text = self.quoted()?;
                    tokens.push(Token { kind: Kind::Quoted(text), line, column });
                    continue;
                }
                b'\\' => {
                    return Err(self.error(
                        line,
                        column,
                        "stray '\\' not followed by a line end".to_string(),
                    ))
                }
                _ => {
                    let start = self.offset;
                    while let Some(next) = self.peek(0) {
                        let comment =
                            next == b'/' && matches!(self.peek(1), Some(b'*') | Some(b'/'));
                        if !is_word_byte(next) || comment {
                            break;
                        }
                        self.advance();
                    }
                    let text = self.text[start..self.offset].to_string();
                    tokens.push(Token { kind: Kind::Word(text), line, column });
                    continue;
                }
            };
            self.advance();
            tokens.push(Token { kind, line, column });
        }
    }

    fn skip_blanks(&mut self) -> Result<(), ParseError> {
        while let Some(byte) = self.peek(0) {
            if byte.is_ascii_whitespace() {
                self.advance();
            } else if byte == b'\\' {
                match self.continuation_length() {
                    Some(length) => (0..length).for_each(|_| self.advance()),
                    None => return Ok(()),
                }
            } else if byte == b'/' && self.peek(1) == Some(b'*') {
                let (line, column) = (self.line, self.column);
                self.advance();
                self.advance();
                loop {
                    match self.peek(0) {
                        None => {
                            return Err(self.error(
                                line,
                                column,
                                "unterminated comment".to_string(),
                            ))
                        }
                        Some(b'*') if self.peek(1) == Some(b'/') => {
                            self.advance();
                            self.advance();
                            break;
                        }
                        Some(_) => self.advance(),
                    }
                }
            } else if byte == b'/' && self.peek(1) == Some(b'/') {
                while !matches!(self.peek(0), None | Some(b'\n')) {
                    self.advance();
                }
            } else {
                return Ok(());
            }
        }
        Ok(())
    }

    /// A quoted string may span lines only through a backslash continuation,
    /// which is dropped from the text. A bare line end means the closing quote
    /// is missing, and stopping there points at the real fault.
    fn quoted(&mut self) -> Result<String, ParseError> {
        let (line, column) = (self.line, self.column);
        self.advance();
        let mut text = String::new();
        let mut start = self.offset;
        loop {
            match self.peek(0) {
                None | Some(b'\n') => {
                    return Err(self.error(line, column, "unterminated string".to_string()));
                }
                Some(b'"') => {
                    text.push_str(&self.text[start..self.offset]);
                    self.advance();
                    return Ok(text);
                }
                Some(b'\\') => {
                    if let Some(length) = self.continuation_length() {
                        text.push_str(&self.text[start..self.offset]);
                        (0..length).for_each(|_| self.advance());
                        start = self.offset;
                    } else {
                        // escaped character stays in the text as written
                        self.advance();
                        if matches!(self.peek(0), Some(byte) if byte != b'\n') {
                            self.advance();
                        }
                    }
                }
                Some(_) => self.advance(),
            }
        }
    }
}

// PARSER

// Deeper nesting than any Liberty file needs; it keeps a garbled file from exhausting the stack.
const MAX_DEPTH: usize = 64;

struct Parser<'a> {
    tokens: Vec<Token>,
    position: usize,
    file: &'a str,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> &Token {
        &self.tokens[self.position]
    }

    fn next(&mut self) -> Token {
        let token = self.tokens[self.position].clone();
        if token.kind != Kind::End {
            self.position += 1;
        }
        token
    }

    fn error_at(&self, token: &Token, message: String) -> ParseError {
        ParseError { file: self.file.to_string(), line: token.line, column: token.column, message }
    }

    fn unexpected(&self, token: &Token, wanted: &str) -> ParseError {
        self.error_at(token, format!("unexpected {}, expected {}", describe(&token.kind), wanted))
    }

    fn library(&mut self) -> Result<Group, ParseError> {
        let first = self.next();
        let kind = match &first.kind {
            Kind::Word(word) if word == "library" => word.clone(),
            Kind::End => {
                return Err(
                    self.error_at(&first, "empty file, expected a library group".to_string())
                )
            }
            _ => return Err(self.unexpected(&first, "'library'")),
        };
        let open = self.next();
        if open.kind != Kind::OpenParen {
            return Err(self.unexpected(&open, "'('"));
        }
        let args = self.arguments()?;
        let brace = self.next();
        if brace.kind != Kind::OpenBrace {
            return Err(self.unexpected(&brace, "'{'"));
        }
        let library = self.body(kind, args, &first, 1)?;

        let after = self.next();
        match after.kind {
            Kind::End => Ok(library),
            Kind::CloseBrace => Err(self.error_at(
                &after,
                format!("unbalanced '}}', the library group opened at line {} is already closed", library.line),
            )),
            _ => Err(self.error_at(
                &after,
                format!(
                    "unexpected {} after the library group (line {}) was closed, check for an extra '}}'",
                    describe(&after.kind),
                    library.line
                ),
            )),
        }
    }

    /// Values up to and including the closing parenthesis.
    fn arguments(&mut self) -> Result<Vec<Value>, ParseError> {
        let mut values = Vec::new();
        loop {
            let token = self.next();
            match token.kind {
                Kind::CloseParen if values.is_empty() => return Ok(values),
                Kind::Word(text) => values.push(Value::word(&text).at(token.line, token.column)),
                Kind::Quoted(text) => values.push(Value::quoted(&text).at(token.line, token.column)),
                Kind::End => {
                    return Err(self.error_at(
                        &token,
                        "truncated file inside a parenthesised list".to_string(),
                    ))
                }
                _ => return Err(self.unexpected(&token, "a value or ')'")),
            }
            let separator = self.next();
            match separator.kind {
                Kind::Comma => {}
                Kind::CloseParen => return Ok(values),
                Kind::End => {
                    return Err(self.error_at(
                        &separator,
                        "truncated file inside a parenthesised list".to_string(),
                    ))
                }
                _ => return Err(self.unexpected(&separator, "',' or ')'")),
            }
        }
    }

    /// Items after an opening brace up to and including its closing brace.
    fn body(&mut self, kind: String, args: Vec<Value>, start: &Token, depth: usize) -> Result<Group, ParseError> {
        if depth > MAX_DEPTH {
            return Err(self.error_at(
                start,
                format!("groups nested more than {} deep at '{}'", MAX_DEPTH, kind),
            ));
        }
        let mut group =
            Group { kind, args, items: Vec::new(), line: start.line, column: start.column };
        loop {
            let token = self.next();
            let name = match &token.kind {
                Kind::CloseBrace => return Ok(group),
                Kind::Word(name) => name.clone(),
                Kind::End => {
                    return Err(self.error_at(
                        &token,
                        format!(
                            "truncated file, group {} opened at line {} is not closed",
                            label(&group),
                            group.line
                        ),
                    ))
                }
                _ => return Err(self.unexpected(&token, "an attribute, a group or '}'")),
            };
            let after = self.next();
            match after.kind {
                Kind::Colon => {
                    let value_token = self.next();
                    let value = match &value_token.kind {
                        Kind::Word(text) => {
                            let text = self.expression(text, &value_token);
                            Value::word(&text).at(value_token.line, value_token.column)
                        }
                        Kind::Quoted(text) => {
                            Value::quoted(text).at(value_token.line, value_token.column)
                        }
                        Kind::End => {
                            return Err(
                                self.error_at(&value_token, "truncated file after ':'".to_string())
                            )
                        }
                        _ => {
                            return Err(
                                self.unexpected(&value_token, &format!("a value for '{}'", name))
                            )
                        }
                    };
                    self.terminator(&value_token, &name)?;
                    group.items.push(Item::Simple(Simple {
                        name,
                        value,
                        line: token.line,
                        column: token.column,
                    }));
                }
                Kind::OpenParen => {
                    let values = self.arguments()?;
                    if self.peek().kind == Kind::OpenBrace {
                        self.next();
                        let child = self.body(name, values, &token, depth + 1)?;
                        group.items.push(Item::Group(child));
                    } else {
                        let last = self.tokens[self.position - 1].clone();
                        self.terminator(&last, &name)?;
                        group.items.push(Item::Complex(Complex {
                            name,
                            values,
                            line: token.line,
                            column: token.column,
                        }));
                    }
                }
                Kind::End => {
                    return Err(self.error_at(&after, format!("truncated file after '{}'", name)))
                }
                _ => return Err(self.unexpected(&after, &format!("':' or '(' after '{}'", name))),
            }
        }
    }

    /// An unquoted value may be an expression of several words on its line,
    /// such as `vil : 0.3 * VDDIO ;`. The words are kept joined by one blank.
    fn expression(&mut self, first: &str, start: &Token) -> String {
        let mut text = first.to_string();
        while let Token { kind: Kind::Word(word), line, .. } = self.peek() {
            // a word followed by ':' or '(' starts the next attribute
            let starts_attribute = matches!(
                self.tokens.get(self.position + 1).map(|token| &token.kind),
                Some(Kind::Colon) | Some(Kind::OpenParen)
            );
            if *line != start.line || starts_attribute {
                break;
            }
            text.push(' ');
            text.push_str(word);
            self.next();
        }
        text
    }

    /// A line end or a closing brace also ends an attribute, because several
    /// kit libraries (top_analog_pad, hvclamp, lvclamp) write
    /// `default_operating_conditions : ""` without ';'. The brace is left for
    /// the enclosing group.
    fn terminator(&mut self, last: &Token, name: &str) -> Result<(), ParseError> {
        let token = self.peek().clone();
        match token.kind {
            Kind::Semicolon => {
                self.next();
                Ok(())
            }
            Kind::CloseBrace => Ok(()),
            Kind::End => {
                Err(self.error_at(&token, format!("truncated file after attribute '{}'", name)))
            }
            _ if token.line > last.line => Ok(()),
            _ => Err(self.unexpected(&token, &format!("';' after attribute '{}'", name))),
        }
    }
}

fn label(group: &Group) -> String {
    match group.name() {
        Some(name) => format!("{} ({})", group.kind, name),
        None => format!("{} ()", group.kind),
    }
}
