//! Geometry code types no micron value: every length comes from the rule
//! table. A float literal, or an integer literal of 5 or more (a length in
//! nm) outside a named `const`, fails this test.
mod common;

const GEOMETRY: [&str; 6] = ["src/slice.rs", "src/device.rs", "src/place.rs", "src/cell.rs", "src/route.rs", "src/geom.rs"];

fn literals(line: &str) -> Vec<String> {
    let mut out = Vec::new();
    let b: Vec<char> = line.chars().collect();
    let mut i = 0;
    while i < b.len() {
        let starts = b[i].is_ascii_digit() && (i == 0 || !(b[i - 1].is_alphanumeric() || b[i - 1] == '_'));
        if starts {
            let j0 = i;
            while i < b.len() && (b[i].is_ascii_digit() || b[i] == '.' || b[i] == '_') {
                if b[i] == '.' && !(i + 1 < b.len() && b[i + 1].is_ascii_digit()) {
                    break;
                }
                i += 1;
            }
            out.push(b[j0..i].iter().collect());
        } else {
            i += 1;
        }
    }
    out
}

fn offending(src: &str) -> Vec<String> {
    let mut bad = Vec::new();
    for (n, line) in src.lines().enumerate() {
        if line.trim_start().starts_with("#[cfg(test)]") {
            break; // unit tests follow
        }
        let code = line.split("//").next().unwrap();
        if code.trim_start().starts_with("pub const") || code.trim_start().starts_with("const") {
            continue;
        }
        for lit in literals(code) {
            let is_float = lit.contains('.');
            let value: i64 = lit.replace('_', "").parse().unwrap_or(i64::MAX);
            if is_float || value >= 5 {
                bad.push(format!("{}: `{lit}` in: {}", n + 1, line.trim()));
            }
        }
    }
    bad
}

#[test]
fn geometry_code_has_no_literal_lengths() {
    let mut all = Vec::new();
    for f in GEOMETRY {
        let src = std::fs::read_to_string(common::root().join(f)).unwrap();
        all.extend(offending(&src).into_iter().map(|e| format!("{f}:{e}")));
    }
    assert!(all.is_empty(), "literal values in geometry code:\n{}", all.join("\n"));
}

#[test]
fn the_scan_catches_a_typed_micron_value() {
    assert!(!offending("let space = 0.18;").is_empty());
    assert!(!offending("let x = gate + 180;").is_empty());
    assert!(offending("const TRACKS: usize = 18;").is_empty());
    assert!(offending("let i = n + 1;").is_empty());
}
