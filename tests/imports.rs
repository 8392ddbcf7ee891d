// ---------------------------------------------------------------------------
// imports.rs : module import order of the crate
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fmt;
use std::path::{Path, PathBuf};

// ---------------------------------------------------------------------------
// Order
// ---------------------------------------------------------------------------

const ORDER: &[&str] = &[
    "spec", "deck", "spice", "stats", "kit", "bench", "cell", "char", "chain", "sigma", "aocv", "variation", "liberty", "qa",
    "report", "check", "flow", "main",
];

const CHECK_MODULE: &str = "check";
const CHECK_CEILING: &str = "chain";

fn rank(module: &str) -> Option<usize> {
    ORDER.iter().position(|name| *name == module)
}

// ---------------------------------------------------------------------------
// Violations
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
struct Violation {
    rule: u8,
    file: String,
    module: String,
    message: String,
}

impl fmt::Display for Violation {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(formatter, "{}", self.message)
    }
}

// ---------------------------------------------------------------------------
// Tokens
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
struct Token {
    text: String,
    line: usize,
}

impl Token {
    fn is_word(&self) -> bool {
        self.text.starts_with(|c: char| c.is_alphabetic() || c == '_')
    }
}

fn is_word_char(c: char) -> bool {
    c.is_alphanumeric() || c == '_'
}

fn block_comment(chars: &[char], mut i: usize, line: &mut usize) -> usize {
    let mut depth = 0;
    while i < chars.len() {
        match (chars[i], chars.get(i + 1).copied()) {
            ('/', Some('*')) => {
                depth += 1;
                i += 2;
            }
            ('*', Some('/')) => {
                depth -= 1;
                i += 2;
                if depth == 0 {
                    return i;
                }
            }
            ('\n', _) => {
                *line += 1;
                i += 1;
            }
            _ => i += 1,
        }
    }
    i
}

// i is just past the opening quote
fn quoted(chars: &[char], mut i: usize, line: &mut usize) -> usize {
    while i < chars.len() {
        match chars[i] {
            '\\' => {
                if chars.get(i + 1) == Some(&'\n') {
                    *line += 1;
                }
                i += 2;
            }
            '"' => return i + 1,
            '\n' => {
                *line += 1;
                i += 1;
            }
            _ => i += 1,
        }
    }
    i
}

// i is at the hashes or quote after an r prefix; None for a raw identifier
fn raw(chars: &[char], i: usize, line: &mut usize) -> Option<usize> {
    let hashes = chars[i..].iter().take_while(|c| **c == '#').count();
    if chars.get(i + hashes) != Some(&'"') {
        return None;
    }
    let mut j = i + hashes + 1;
    while j < chars.len() {
        if chars[j] == '\n' {
            *line += 1;
        }
        if chars[j] == '"' && chars[j + 1..].iter().take(hashes).filter(|c| **c == '#').count() == hashes {
            return Some(j + 1 + hashes);
        }
        j += 1;
    }
    Some(j)
}

// char literal or lifetime
fn quote_mark(chars: &[char], i: usize) -> usize {
    if chars.get(i + 1) == Some(&'\\') {
        let mut j = i + 3;
        while j < chars.len() && chars[j] != '\'' && chars[j] != '\n' {
            j += 1;
        }
        return j + 1;
    }
    if chars.get(i + 2) == Some(&'\'') {
        return i + 3;
    }
    i + 1
}

fn tokens(source: &str) -> Vec<Token> {
    let chars: Vec<char> = source.chars().collect();
    let mut out = Vec::new();
    let mut line = 1;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        let next = chars.get(i + 1).copied();
        if c == '\n' {
            line += 1;
            i += 1;
        } else if c.is_whitespace() {
            i += 1;
        } else if c == '/' && next == Some('/') {
            while i < chars.len() && chars[i] != '\n' {
                i += 1;
            }
        } else if c == '/' && next == Some('*') {
            i = block_comment(&chars, i, &mut line);
        } else if c == '"' {
            i = quoted(&chars, i + 1, &mut line);
        } else if c == '\'' {
            i = quote_mark(&chars, i);
        } else if c.is_ascii_digit() {
            while i < chars.len() && is_word_char(chars[i]) {
                i += 1;
            }
        } else if c.is_alphabetic() || c == '_' {
            let start = i;
            while i < chars.len() && is_word_char(chars[i]) {
                i += 1;
            }
            let word: String = chars[start..i].iter().collect();
            match (word.as_str(), chars.get(i).copied()) {
                ("b" | "c", Some('"')) => i = quoted(&chars, i + 1, &mut line),
                ("b", Some('\'')) => i = quote_mark(&chars, i),
                ("r" | "br" | "cr", Some('"' | '#')) => match raw(&chars, i, &mut line) {
                    Some(end) => i = end,
                    // raw identifier, the name follows the hash
                    None if word == "r" => i += 1,
                    None => out.push(Token { text: word, line }),
                },
                _ => out.push(Token { text: word, line }),
            }
        } else if c == ':' && next == Some(':') {
            out.push(Token { text: "::".into(), line });
            i += 2;
        } else {
            out.push(Token { text: c.to_string(), line });
            i += 1;
        }
    }
    out
}

// ---------------------------------------------------------------------------
// Paths
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
struct Reference {
    line: usize,
    path: Vec<String>,
    scope: Vec<String>,
}

impl Reference {
    fn written(&self) -> String {
        self.path.join("::")
    }
}

// one use tree or inline path, expanded to its leaves
fn tree(tokens: &[Token], mut i: usize, mut path: Vec<String>, leaves: &mut Vec<(Vec<String>, usize)>) -> usize {
    let mut line = tokens.get(i).map_or(0, |token| token.line);
    while let Some(token) = tokens.get(i) {
        match token.text.as_str() {
            "{" => {
                i += 1;
                while let Some(inner) = tokens.get(i) {
                    match inner.text.as_str() {
                        "}" => return i + 1,
                        "," => i += 1,
                        "as" => i += 2,
                        _ => i = tree(tokens, i, path.clone(), leaves).max(i + 1),
                    }
                }
                return i;
            }
            "*" => {
                leaves.push((path, token.line));
                return i + 1;
            }
            word if token.is_word() => {
                // self inside a group names the group's own prefix
                if word != "self" || path.is_empty() {
                    path.push(word.to_string());
                }
                line = token.line;
                i += 1;
                if tokens.get(i).map_or(false, |next| next.text == "::") {
                    i += 1;
                    continue;
                }
                break;
            }
            _ => break,
        }
    }
    if !path.is_empty() {
        leaves.push((path, line));
    }
    i
}

fn starts_path(tokens: &[Token], i: usize, is_main: bool) -> bool {
    let word = tokens[i].text.as_str();
    let root = matches!(word, "crate" | "super" | "self") || (is_main && word == "epav");
    let joined = tokens.get(i + 1).map_or(false, |next| next.text == "::");
    let inside = i > 0 && matches!(tokens[i - 1].text.as_str(), "::" | ".");
    root && joined && !inside
}

// every crate, super, self (and epav in main.rs) path, with its inline module scope
fn references(source: &str, is_main: bool) -> Vec<Reference> {
    let tokens = tokens(source);
    let mut out = Vec::new();
    let mut depth = 0;
    let mut inline: Vec<(String, usize)> = Vec::new();
    let mut pending: Option<String> = None;
    let mut i = 0;
    while i < tokens.len() {
        match tokens[i].text.as_str() {
            "{" => {
                depth += 1;
                if let Some(name) = pending.take() {
                    inline.push((name, depth));
                }
                i += 1;
                continue;
            }
            "}" => {
                if inline.last().map_or(false, |(_, level)| *level == depth) {
                    inline.pop();
                }
                depth = depth.saturating_sub(1);
                i += 1;
                continue;
            }
            "mod" if tokens.get(i + 1).map_or(false, Token::is_word) && tokens.get(i + 2).map_or(false, |t| t.text == "{") => {
                pending = Some(tokens[i + 1].text.clone());
                i += 2;
                continue;
            }
            _ => {}
        }
        if tokens[i].is_word() && starts_path(&tokens, i, is_main) {
            let mut leaves = Vec::new();
            let end = tree(&tokens, i, Vec::new(), &mut leaves);
            let scope: Vec<String> = inline.iter().map(|(name, _)| name.clone()).collect();
            for (path, line) in leaves {
                out.push(Reference { line, path, scope: scope.clone() });
            }
            i = end.max(i + 1);
        } else {
            i += 1;
        }
    }
    out
}

// module path from the crate root; None for super past the root
fn absolute(scope: &[String], path: &[String]) -> Option<Vec<String>> {
    let mut base = scope.to_vec();
    let mut leading = true;
    for (k, segment) in path.iter().enumerate() {
        match segment.as_str() {
            "crate" | "epav" if k == 0 => base.clear(),
            "self" if leading => {}
            "super" if leading => {
                base.pop()?;
            }
            _ => {
                leading = false;
                base.push(segment.clone());
            }
        }
    }
    Some(base)
}

// ---------------------------------------------------------------------------
// Files
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
struct Source {
    file: String,
    text: String,
    module: Vec<String>,
    top: Option<String>,
    is_main: bool,
}

fn source(file: &str, text: &str) -> Option<Source> {
    let file = file.replace('\\', "/");
    let file = file.trim_start_matches("./").to_string();
    let inner = file.strip_prefix("src/")?.strip_suffix(".rs")?;
    let mut module: Vec<String> = inner.split('/').map(String::from).collect();
    let is_main = inner == "main";
    if inner == "lib" || is_main {
        module.clear();
    } else if module.last().map(String::as_str) == Some("mod") {
        module.pop();
    }
    let top = if is_main { Some("main".to_string()) } else { module.first().cloned() };
    Some(Source { file, text: text.to_string(), module, top, is_main })
}

fn resolve<'a>(modules: &'a BTreeMap<Vec<String>, String>, path: &[String]) -> Option<&'a String> {
    (0..=path.len()).rev().find_map(|n| modules.get(&path[..n]))
}

// ---------------------------------------------------------------------------
// Checker
// ---------------------------------------------------------------------------

struct Found {
    line: usize,
    written: String,
    count: usize,
}

fn check<P: AsRef<str>, T: AsRef<str>>(files: &[(P, T)]) -> Vec<Violation> {
    let sources: Vec<Source> = files.iter().filter_map(|(file, text)| source(file.as_ref(), text.as_ref())).collect();
    let modules: BTreeMap<Vec<String>, String> =
        sources.iter().filter(|s| !s.is_main).map(|s| (s.module.clone(), s.file.clone())).collect();
    let mut violations = Vec::new();

    // rule 5, modules on disk
    let mut tops: BTreeMap<String, String> = BTreeMap::new();
    for source in &sources {
        if let Some(top) = &source.top {
            tops.entry(top.clone()).or_insert_with(|| source.file.clone());
        }
    }
    for (top, file) in &tops {
        if rank(top).is_none() {
            violations.push(Violation {
                rule: 5,
                file: file.clone(),
                module: top.clone(),
                message: format!("{file}: top-level module `{top}` is not in the import order (rule 5)"),
            });
        }
    }

    // rules 1, 2 and 5 per import, and the file graph
    let mut findings: BTreeMap<(String, String, u8), Found> = BTreeMap::new();
    let mut edges: BTreeMap<String, BTreeMap<String, (usize, String)>> = BTreeMap::new();
    for source in &sources {
        edges.entry(source.file.clone()).or_default();
        for reference in references(&source.text, source.is_main) {
            let scope: Vec<String> = source.module.iter().chain(&reference.scope).cloned().collect();
            let Some(target) = absolute(&scope, &reference.path) else { continue };
            if let Some(file) = resolve(&modules, &target) {
                if *file != source.file {
                    edges
                        .entry(source.file.clone())
                        .or_default()
                        .entry(file.clone())
                        .or_insert((reference.line, reference.written()));
                }
            }
            let (Some(own), Some(imported)) = (&source.top, target.first()) else { continue };
            let rule = match (rank(own), rank(imported)) {
                (_, None) => 5,
                (None, _) => continue,
                (Some(_), Some(_)) if own == imported => continue,
                (Some(_), Some(theirs)) if own == CHECK_MODULE && theirs > rank(CHECK_CEILING).unwrap() => 2,
                (Some(mine), Some(theirs)) if theirs > mine => 1,
                _ => continue,
            };
            findings
                .entry((source.file.clone(), imported.clone(), rule))
                .and_modify(|found| found.count += 1)
                .or_insert(Found { line: reference.line, written: reference.written(), count: 1 });
        }
    }
    for ((file, module, rule), found) in findings {
        let own = sources.iter().find(|s| s.file == file).and_then(|s| s.top.clone()).unwrap_or_default();
        let Found { line, written, count } = found;
        let more = if count > 1 { format!(" ({} uses)", count) } else { String::new() };
        let message = match rule {
            1 => format!("{file}:{line}: `{own}` imports `{module}` through `{written}`{more}, which comes after it in the order (rule 1)"),
            2 => format!(
                "{file}:{line}: `{own}` imports `{module}` through `{written}`{more}, but it may only import modules up to `{CHECK_CEILING}` (rule 2)"
            ),
            _ => format!("{file}:{line}: `{own}` imports `{module}` through `{written}`{more}, which is not in the import order (rule 5)"),
        };
        violations.push(Violation { rule, file, module, message });
    }

    // rule 3, file loops
    for cycle in cycles(&edges) {
        let mut steps = Vec::new();
        let mut modules = Vec::new();
        for (k, file) in cycle.iter().enumerate() {
            let next = &cycle[(k + 1) % cycle.len()];
            let (line, written) = &edges[file][next];
            steps.push(format!("{file}:{line} `{written}`"));
            modules.push(absolute_top(next));
        }
        steps.push(cycle[0].clone());
        violations.push(Violation {
            rule: 3,
            file: cycle[0].clone(),
            module: modules.join(", "),
            message: format!("import loop between files (rule 3): {}", steps.join(" -> ")),
        });
    }

    violations.sort();
    violations
}

fn absolute_top(file: &str) -> String {
    source(file, "").and_then(|s| s.top).unwrap_or_else(|| "crate".into())
}

// shortest loop through each file, each loop once, starting at its lowest file
fn cycles(edges: &BTreeMap<String, BTreeMap<String, (usize, String)>>) -> BTreeSet<Vec<String>> {
    let mut found = BTreeSet::new();
    for start in edges.keys() {
        let mut parent: BTreeMap<&String, &String> = BTreeMap::new();
        let mut queue = VecDeque::from([start]);
        let mut last = None;
        'search: while let Some(file) = queue.pop_front() {
            for next in edges.get(file).into_iter().flat_map(|targets| targets.keys()) {
                if next == start {
                    last = Some(file);
                    break 'search;
                }
                if !parent.contains_key(next) {
                    parent.insert(next, file);
                    queue.push_back(next);
                }
            }
        }
        let Some(mut file) = last else { continue };
        let mut cycle = vec![file.clone()];
        while file != start {
            file = parent[file];
            cycle.push(file.clone());
        }
        cycle.reverse();
        let lowest = cycle.iter().enumerate().min_by_key(|(_, f)| *f).map(|(k, _)| k).unwrap();
        cycle.rotate_left(lowest);
        found.insert(cycle);
    }
    found
}

// ---------------------------------------------------------------------------
// Real tree
// ---------------------------------------------------------------------------

fn read_tree(directory: &Path, root: &Path, out: &mut Vec<(String, String)>) {
    let mut entries: Vec<PathBuf> =
        std::fs::read_dir(directory).expect("source directory").map(|entry| entry.expect("directory entry").path()).collect();
    entries.sort();
    for path in entries {
        if path.is_dir() {
            read_tree(&path, root, out);
        } else if path.extension().map_or(false, |ext| ext == "rs") {
            let relative = path.strip_prefix(root).unwrap().to_string_lossy().replace('\\', "/");
            out.push((relative, std::fs::read_to_string(&path).expect("source file")));
        }
    }
}

#[test]
fn crate_holds_import_order() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let mut files = Vec::new();
    read_tree(&root.join("src"), &root, &mut files);
    assert!(files.iter().any(|(file, _)| file == "src/lib.rs"), "src/lib.rs not found");
    let violations = check(&files);
    let listing: Vec<String> = violations.iter().map(|v| format!("  {v}")).collect();
    assert!(violations.is_empty(), "{} import order violations:\n{}\n", violations.len(), listing.join("\n"));
}

// ---------------------------------------------------------------------------
// Planted trees
// ---------------------------------------------------------------------------

const LIB: &str = "pub mod spec;\npub mod kit;\npub mod bench;\npub mod cell;\npub mod char;\npub mod sigma;\npub mod check;\n";

fn planted(extra: &[(&str, &str)]) -> Vec<Violation> {
    let mut files: Vec<(&str, &str)> = vec![("src/lib.rs", LIB)];
    files.extend_from_slice(extra);
    check(&files)
}

fn assert_reported(violations: &[Violation], rule: u8, file: &str, module: &str) {
    let hit = violations.iter().find(|v| v.rule == rule && v.file == file && v.module.contains(module));
    let Some(hit) = hit else {
        panic!("rule {rule} for {file} importing {module} not reported; got {violations:#?}");
    };
    assert!(hit.message.contains(file), "{hit}");
    assert!(hit.message.contains(module), "{hit}");
    assert!(hit.message.contains(&format!("rule {rule}")), "{hit}");
}

#[test]
fn clean_tree_passes() {
    let violations = planted(&[
        ("src/spec.rs", "pub struct Limits;\n"),
        (
            "src/kit/mod.rs",
            "pub mod process;\nuse crate::spec::Limits;\n\
             // use crate::cell::Cell;\n\
             /// Reads crate::sigma::Switches.\n\
             /* crate::check::run(); /* nested crate::flow */ */\n\
             pub fn open<'a>(name: &'a str) -> &'a str { let _q = '\"'; let _s = \"crate::cell::Cell\"; name }\n\
             pub fn raw() -> &'static str { r#\"use crate::char::Table; \"quoted\"\"# }\n\
             #[cfg(test)]\nmod tests {\n    use super::*;\n    fn open() { let _ = super::open(\"x\"); }\n}\n",
        ),
        ("src/kit/process.rs", "use super::open;\npub struct Corner;\n#[cfg(test)]\nmod tests {\n    use super::*;\n}\n"),
        ("src/bench.rs", "use crate::{\n    kit::{self, process::Corner},\n    spec::Limits,\n};\n"),
        ("src/char/mod.rs", "pub mod table;\nuse crate::bench;\npub fn interpolate() -> f64 { self::table::lookup() }\n"),
        ("src/char/table.rs", "pub fn lookup() -> f64 { crate::kit::open(\"x\"); 0.0 }\n"),
        ("src/check/mod.rs", "pub mod points;\npub mod gate;\nuse crate::char::interpolate;\n"),
        ("src/check/points.rs", "pub enum Place { Inner }\n"),
        (
            "src/check/gate.rs",
            "#[cfg(test)]\nmod tests {\n    use super::*;\n    fn place() { let _ = super::super::points::Place::Inner; }\n}\n",
        ),
        ("src/main.rs", "use epav::{check, kit};\nfn main() { let _ = epav::sigma::run(); }\n"),
    ]);
    assert!(violations.is_empty(), "{violations:#?}");
}

#[test]
fn commented_import_is_ignored() {
    let violations = planted(&[
        ("src/kit/mod.rs", "// use crate::cell::Cell;\n//! crate::cell::Cell\n/* use crate::cell::Cell; */\nfn f() { let _ = \"crate::cell::x\"; }\n"),
        ("src/cell.rs", "pub struct Cell;\n"),
    ]);
    assert!(violations.is_empty(), "{violations:#?}");
}

#[test]
fn loop_between_files() {
    let violations = planted(&[("src/char/mod.rs", "use crate::sigma::X;\n"), ("src/sigma/mod.rs", "use crate::char::Y;\n")]);
    assert_reported(&violations, 3, "src/char/mod.rs", "sigma");
    let looped = violations.iter().find(|v| v.rule == 3).unwrap();
    assert!(looped.message.contains("src/sigma/mod.rs"), "{looped}");
    assert!(looped.message.contains("crate::char::Y"), "{looped}");
}

#[test]
fn import_up_the_order() {
    let violations = planted(&[("src/kit/mod.rs", "use crate::cell::Cell;\n"), ("src/cell.rs", "pub struct Cell;\n")]);
    assert_reported(&violations, 1, "src/kit/mod.rs", "cell");
    assert_eq!(violations.len(), 1, "{violations:#?}");
}

#[test]
fn check_importing_sigma() {
    let violations = planted(&[("src/check/mod.rs", "use crate::sigma::Switches;\n"), ("src/sigma/mod.rs", "pub struct Switches;\n")]);
    assert_reported(&violations, 2, "src/check/mod.rs", "sigma");
}

#[test]
fn inline_path() {
    let violations = planted(&[
        ("src/bench.rs", "pub fn delay(x: f64) -> f64 {\n    crate::char::interpolate(x)\n}\n"),
        ("src/char/mod.rs", "pub fn interpolate(x: f64) -> f64 { x }\n"),
    ]);
    assert_reported(&violations, 1, "src/bench.rs", "char");
    assert!(violations[0].message.contains("src/bench.rs:2:"), "{}", violations[0]);
}

#[test]
fn grouped_use_over_lines() {
    let violations = planted(&[
        ("src/bench.rs", "use crate::{\n    spec::Limits,\n    char::{\n        self,\n        Job,\n    },\n};\n"),
        ("src/char/mod.rs", "pub struct Job;\n"),
    ]);
    assert_reported(&violations, 1, "src/bench.rs", "char");
    assert_eq!(violations.len(), 1, "{violations:#?}");
}

#[test]
fn unknown_module() {
    let violations = planted(&[("src/extra.rs", "pub struct Thing;\n"), ("src/kit/mod.rs", "use crate::extra::Thing;\n")]);
    assert_reported(&violations, 5, "src/extra.rs", "extra");
    assert_reported(&violations, 5, "src/kit/mod.rs", "extra");
}

#[test]
fn loop_inside_one_module() {
    let violations = planted(&[
        ("src/variation/mod.rs", "pub mod a;\npub mod b;\n"),
        ("src/variation/a.rs", "use super::b::Thing;\npub struct Other;\n"),
        ("src/variation/b.rs", "pub struct Thing;\npub fn f() -> super::a::Other { todo!() }\n"),
    ]);
    assert_reported(&violations, 3, "src/variation/a.rs", "variation");
    let looped = violations.iter().find(|v| v.rule == 3).unwrap();
    assert!(looped.message.contains("src/variation/b.rs"), "{looped}");
    assert_eq!(violations.len(), 1, "{violations:#?}");
}
