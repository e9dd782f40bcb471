//! Symbolic cell description: the text a library designer writes for one
//! MCML cell. The format is documented in `docs/description.md`.
//!
//! Parsing expands the MCML shorthand (`tail`, `pair`, `load`) into plain
//! devices and checks the circuit before anything is drawn: every net is
//! known, every pair has both sides, every level stands on the one below it
//! and the lowest on the tail. Errors name the file and the line.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::rules::{Error, Result};
use crate::slice::SITE_COLUMNS;

/// Supply and bias nets every cell has; they reach the cell by abutment.
pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";
pub const VN: &str = "VN";
pub const VP: &str = "VP";
pub const GLOBAL_NETS: [&str; 4] = [VDD, VSS, VN, VP];

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Drive {
    X1,
    X2,
    X4,
    X8,
}

impl Drive {
    pub fn parse(s: &str) -> Option<Drive> {
        Some(match s {
            "X1" => Drive::X1,
            "X2" => Drive::X2,
            "X4" => Drive::X4,
            "X8" => Drive::X8,
            _ => return None,
        })
    }
    pub fn name(self) -> &'static str {
        match self {
            Drive::X1 => "X1",
            Drive::X2 => "X2",
            Drive::X4 => "X4",
            Drive::X8 => "X8",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceKind {
    Nmos,
    Pmos,
    /// An rppd poly resistor: terminals in `drain` (PLUS) and `source` (MINUS).
    Rppd,
}

/// What a device does in the circuit; this picks its size from the sizing table.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Role {
    Tail,
    /// A device of the differential pair at this stack level (1 = next to the tail).
    Pair(usize),
    /// A device of a latch's hold pair (cross-coupled, fed back from the
    /// latch's own outputs) at this stack level.
    Hold(usize),
    Load,
    /// A device given by name (`nmos`/`pmos` statements), sized by that name.
    Named(String),
    /// A resistor given by name (`res` statements), sized by that name.
    Resistor(String),
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DeviceSpec {
    pub name: String,
    pub kind: DeviceKind,
    pub role: Role,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    /// Line of the description it came from.
    pub line: usize,
}

/// What the cell is: a circuit, or a slice with no devices.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Circuit,
    /// Frame only (rails, guard rings, bias tracks), this many columns wide.
    Fill(usize),
    /// A fill that also brings Vn and Vp up to Metal4 straps, for the block
    /// to feed the bias tracks of its rows.
    Tap(usize),
}

/// A signal at the cell boundary.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Signal {
    pub name: String,
    /// Differential MCML signal (rails `name_P`, `name_N`) or a single
    /// full-swing CMOS net.
    pub differential: bool,
    pub input: bool,
}

impl Signal {
    pub fn rails(&self) -> Vec<String> {
        if self.differential { vec![format!("{}_P", self.name), format!("{}_N", self.name)] } else { vec![self.name.clone()] }
    }
}

#[derive(Clone, Debug)]
pub struct Description {
    pub path: PathBuf,
    pub cell: String,
    pub kind: Kind,
    pub drive: Drive,
    /// Which entry of the sizing table ("1", "2", "3", "latch", ...); empty for fill and tap.
    pub sizes: String,
    pub signals: Vec<Signal>,
    /// Signal pins left to right, grouped: a differential pair, or one CMOS pin.
    pub pin_groups: Vec<Vec<String>>,
    pub devices: Vec<DeviceSpec>,
    /// Differential storage nodes (latches, flip-flops) whose rails are kept apart.
    pub storage: Vec<String>,
}

impl Description {
    pub fn load(path: &Path) -> Result<Description> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error(format!("{}: cannot read description: {e}", path.display())))?;
        Description::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Description> {
        Parser { path: path.to_path_buf(), ..Parser::default() }.run(text)
    }

    pub fn pins(&self) -> impl Iterator<Item = &String> {
        self.pin_groups.iter().flatten()
    }

    pub fn is_input(&self, net: &str) -> bool {
        self.signals.iter().any(|s| s.input && s.rails().iter().any(|r| r == net))
    }
}

#[derive(Default)]
struct Parser {
    path: PathBuf,
    cell: Option<String>,
    frame: Option<(Kind, usize)>,
    drive: Option<Drive>,
    sizes: Option<String>,
    signals: Vec<(Signal, usize)>,
    pins: Option<(Vec<String>, usize)>,
    internal: BTreeMap<String, usize>,
    tails: Vec<(String, usize)>,
    /// (level, input, source, drain of P, drain of N, line, hold pair?)
    pairs: Vec<(usize, String, String, String, String, usize, bool)>,
    /// (level, source, drain, line) of `dummy` statements.
    dummies: Vec<(usize, String, String, usize)>,
    loads: Vec<(String, usize)>,
    named: Vec<(DeviceKind, String, String, String, String, usize)>,
    storage: Vec<(String, usize)>,
}

impl Parser {
    fn fail<T>(&self, line: usize, msg: impl AsRef<str>) -> Result<T> {
        Err(Error(format!("{}:{line}: {}", self.path.display(), msg.as_ref())))
    }

    fn run(mut self, text: &str) -> Result<Description> {
        for (i, raw) in text.lines().enumerate() {
            let line = i + 1;
            let words: Vec<&str> = raw.split('#').next().unwrap_or("").split_whitespace().collect();
            let Some((&key, args)) = words.split_first() else { continue };
            let one = |p: &Self| -> Result<String> {
                match args {
                    [a] => Ok(a.to_string()),
                    _ => p.fail(line, format!("`{key}` takes exactly one value")),
                }
            };
            match key {
                "cell" => self.cell = Some(one(&self)?),
                "drive" => {
                    let d = one(&self)?;
                    self.drive = Some(
                        Drive::parse(&d)
                            .map_or_else(|| self.fail(line, format!("drive `{d}` is not one of X1, X2, X4, X8")), Ok)?,
                    );
                }
                "sizes" => self.sizes = Some(one(&self)?),
                "fill" | "tap" => {
                    let n = one(&self)?;
                    let cols: usize = n
                        .parse()
                        .ok()
                        .filter(|&c| c > 0 && c % SITE_COLUMNS == 0)
                        .map_or_else(
                            || self.fail(line, format!("`{key}` width `{n}` is not a whole number of {SITE_COLUMNS}-column sites")),
                            Ok,
                        )?;
                    self.frame = Some((if key == "fill" { Kind::Fill(cols) } else { Kind::Tap(cols) }, line));
                }
                "input" | "output" | "cmos_input" | "cmos_output" => {
                    if args.is_empty() {
                        return self.fail(line, format!("`{key}` needs at least one signal name"));
                    }
                    let differential = !key.starts_with("cmos");
                    for a in args {
                        if differential && (a.ends_with("_P") || a.ends_with("_N")) {
                            return self.fail(line, format!("give the signal `{}`, not its rail `{a}`", &a[..a.len() - 2]));
                        }
                        let input = key.ends_with("input");
                        self.signals.push((Signal { name: a.to_string(), differential, input }, line));
                    }
                }
                "pins" => self.pins = Some((args.iter().map(|s| s.to_string()).collect(), line)),
                "net" => {
                    for a in args {
                        self.internal.insert(a.to_string(), line);
                    }
                }
                "tail" => self.tails.push((one(&self)?, line)),
                "load" => self.loads.push((one(&self)?, line)),
                "storage" => self.storage.push((one(&self)?, line)),
                "dummy" => match args {
                    [level, source, drain] => {
                        let level: usize = level
                            .parse()
                            .ok()
                            .filter(|&l| l >= 1)
                            .map_or_else(|| self.fail(line, format!("dummy level `{level}` is not a number from 1")), Ok)?;
                        self.dummies.push((level, source.to_string(), drain.to_string(), line));
                    }
                    _ => return self.fail(line, "`dummy LEVEL SOURCE DRAIN`"),
                },
                "pair" | "hold" => match args {
                    [level, input, source, dp, dn] => {
                        let level: usize = level
                            .parse()
                            .ok()
                            .filter(|&l| l >= 1)
                            .map_or_else(|| self.fail(line, format!("pair level `{level}` is not a number from 1")), Ok)?;
                        self.pairs.push((
                            level,
                            input.to_string(),
                            source.to_string(),
                            dp.to_string(),
                            dn.to_string(),
                            line,
                            key == "hold",
                        ));
                    }
                    _ => {
                        return self.fail(
                            line,
                            format!("a {key} needs both sides: `{key} LEVEL INPUT SOURCE DRAIN_OF_P DRAIN_OF_N`"),
                        );
                    }
                },
                "res" => match args {
                    [name, a, b] => {
                        self.named.push((DeviceKind::Rppd, name.to_string(), a.to_string(), String::new(), b.to_string(), line));
                    }
                    _ => return self.fail(line, "`res NAME PLUS MINUS`"),
                },
                "nmos" | "pmos" => match args {
                    [name, d, g, s] => {
                        let kind = if key == "nmos" { DeviceKind::Nmos } else { DeviceKind::Pmos };
                        self.named.push((kind, name.to_string(), d.to_string(), g.to_string(), s.to_string(), line));
                    }
                    _ => return self.fail(line, format!("`{key} NAME DRAIN GATE SOURCE`")),
                },
                _ => return self.fail(line, format!("unknown keyword `{key}`")),
            }
        }
        self.finish()
    }

    fn finish(self) -> Result<Description> {
        let last = 0;
        let cell = self.cell.clone().map_or_else(|| self.fail(last, "no `cell` line"), Ok)?;
        if let Some((kind, line)) = self.frame {
            let extra = self.drive.is_some()
                || self.sizes.is_some()
                || self.pins.is_some()
                || !self.signals.is_empty()
                || !self.tails.is_empty()
                || !self.pairs.is_empty()
                || !self.dummies.is_empty()
                || !self.loads.is_empty()
                || !self.named.is_empty()
                || !self.storage.is_empty()
                || !self.internal.is_empty();
            if extra {
                return self.fail(line, "a fill or tap cell takes only `cell` and its width");
            }
            return Ok(Description {
                path: self.path.to_path_buf(),
                cell,
                kind,
                drive: Drive::X1,
                sizes: String::new(),
                signals: vec![],
                pin_groups: vec![],
                devices: vec![],
                storage: vec![],
            });
        }
        let drive = self.drive.map_or_else(|| self.fail(last, "no `drive` line"), Ok)?;
        let sizes = self.sizes.clone().map_or_else(|| self.fail(last, "no `sizes` line"), Ok)?;
        // A cell without signals (the bias cell) reaches the block by its
        // supply and bias tracks alone and needs no `pins` line.
        let (pins, pins_line) = match (&self.pins, self.signals.is_empty()) {
            (Some(p), _) => p.clone(),
            (None, true) => (vec![], last),
            (None, false) => return self.fail(last, "no `pins` line"),
        };

        // Known nets: globals, pin rails, declared internal nets.
        let mut known: BTreeSet<String> = GLOBAL_NETS.iter().map(|s| s.to_string()).collect();
        for (sig, _) in &self.signals {
            known.extend(sig.rails());
        }
        known.extend(self.internal.keys().cloned());
        let check_net = |n: &str, line: usize| -> Result<()> {
            if known.contains(n) { Ok(()) } else { self.fail(line, format!("unknown net `{n}`")) }
        };

        let pin_groups = self.group_pins(&pins, pins_line)?;
        let mut devices = Vec::new();
        let mut tail_drains = BTreeSet::new();
        for (i, (net, line)) in self.tails.iter().enumerate() {
            check_net(net, *line)?;
            tail_drains.insert(net.clone());
            devices.push(DeviceSpec {
                name: if i == 0 { "MT".into() } else { format!("MT{}", i + 1) },
                kind: DeviceKind::Nmos,
                role: Role::Tail,
                drain: net.clone(),
                gate: VN.into(),
                source: VSS.into(),
                bulk: VSS.into(),
                line: *line,
            });
        }
        self.expand_pairs(&known, &tail_drains, &mut devices)?;
        for (net, line) in &self.loads {
            check_net(net, *line)?;
            devices.push(DeviceSpec {
                name: format!("ML{net}"),
                kind: DeviceKind::Pmos,
                role: Role::Load,
                drain: net.clone(),
                gate: VP.into(),
                source: VDD.into(),
                bulk: VDD.into(),
                line: *line,
            });
        }
        for (kind, name, d, g, s, line) in &self.named {
            for n in [d, g, s].into_iter().filter(|n| !n.is_empty()) {
                check_net(n, *line)?;
            }
            if devices.iter().any(|x| &x.name == name) {
                return self.fail(*line, format!("device name `{name}` is used twice"));
            }
            let bulk = if *kind == DeviceKind::Pmos { VDD } else { VSS };
            let role = if *kind == DeviceKind::Rppd { Role::Resistor(name.clone()) } else { Role::Named(name.clone()) };
            devices.push(DeviceSpec {
                name: name.clone(),
                kind: *kind,
                role,
                drain: d.clone(),
                gate: g.clone(),
                source: s.clone(),
                bulk: bulk.into(),
                line: *line,
            });
        }
        if devices.is_empty() {
            return self.fail(last, "the cell has no devices");
        }

        for (sig, line) in &self.signals {
            for rail in sig.rails() {
                let used = if sig.input {
                    devices.iter().any(|d| d.gate == rail)
                } else {
                    devices.iter().any(|d| d.drain == rail)
                };
                if !used {
                    let what = if sig.input { "drives no gate" } else { "is the drain of no device (an MCML output needs a `load`)" };
                    return self.fail(*line, format!("`{rail}` {what}"));
                }
            }
        }
        for (net, line) in &self.internal {
            let uses = devices.iter().filter(|d| [&d.drain, &d.gate, &d.source].contains(&net)).count();
            if uses < 2 {
                return self.fail(*line, format!("net `{net}` joins nothing (used by {uses} device terminal)"));
            }
        }
        for (sig, line) in &self.storage {
            for rail in ["_P", "_N"] {
                check_net(&format!("{sig}{rail}"), *line)?;
            }
        }
        Ok(Description {
            path: self.path.to_path_buf(),
            cell,
            kind: Kind::Circuit,
            drive,
            sizes,
            signals: self.signals.iter().map(|s| s.0.clone()).collect(),
            pin_groups,
            devices,
            storage: self.storage.iter().map(|s| s.0.clone()).collect(),
        })
    }

    /// Pins are exactly the boundary rails; a differential signal's P rail is
    /// directly followed by its N rail.
    fn group_pins(&self, pins: &[String], line: usize) -> Result<Vec<Vec<String>>> {
        let expected: Vec<String> = self.signals.iter().flat_map(|s| s.0.rails()).collect();
        for p in pins {
            if !expected.contains(p) {
                return self.fail(line, format!("pin `{p}` is not a rail of any input or output"));
            }
        }
        for p in &expected {
            if !pins.contains(p) {
                return self.fail(line, format!("pin `{p}` is missing from `pins`"));
            }
        }
        let mut groups = Vec::new();
        let mut i = 0;
        while i < pins.len() {
            let sig = self.signals.iter().map(|s| &s.0).find(|s| s.rails().contains(&pins[i])).expect("checked above");
            let rails = sig.rails();
            if pins.get(i..i + rails.len()) != Some(&rails[..]) {
                return self.fail(line, format!("pins of `{}` must come together as {}", sig.name, rails.join(" ")));
            }
            groups.push(rails.clone());
            i += rails.len();
        }
        Ok(groups)
    }

    /// Pairs, level by level: each source must be a drain of the level below,
    /// and a level-1 source the drain of a tail.
    fn expand_pairs(&self, known: &BTreeSet<String>, tails: &BTreeSet<String>, devices: &mut Vec<DeviceSpec>) -> Result<()> {
        let levels = self.pairs.iter().map(|p| p.0).max().unwrap_or(0);
        let mut below = tails.clone();
        for level in 1..=levels {
            let here: Vec<_> = self.pairs.iter().filter(|p| p.0 == level).collect();
            if here.is_empty() {
                return self.fail(0, format!("no pair at level {level}, but there are pairs above it"));
            }
            let mut drains = BTreeSet::new();
            for (idx, (_, input, source, dp, dn, line, hold)) in here.iter().enumerate() {
                for n in [source, dp, dn] {
                    if !known.contains(n) {
                        return self.fail(*line, format!("unknown net `{n}`"));
                    }
                }
                let (gp, gn) = (format!("{input}_P"), format!("{input}_N"));
                if !known.contains(&gp) || !known.contains(&gn) {
                    return self.fail(*line, format!("input `{input}` has no rails `{gp}` and `{gn}`"));
                }
                if !below.contains(source) {
                    let what = if level == 1 { "a tail".to_string() } else { format!("a pair at level {}", level - 1) };
                    return self.fail(
                        *line,
                        format!("level {level} pair on `{input}` has no path to the tail: its source `{source}` is not a drain of {what}"),
                    );
                }
                if dp == dn {
                    return self.fail(*line, format!("both sides of the pair on `{input}` drain into `{dp}`"));
                }
                let tag = if here.len() > 1 { format!("{level}{}", (b'A' + idx as u8) as char) } else { level.to_string() };
                for (side, gate, drain) in [("P", &gp, dp), ("N", &gn, dn)] {
                    devices.push(DeviceSpec {
                        name: format!("M{tag}{side}"),
                        kind: DeviceKind::Nmos,
                        role: if *hold { Role::Hold(level) } else { Role::Pair(level) },
                        drain: drain.to_string(),
                        gate: gate.clone(),
                        source: source.to_string(),
                        bulk: VSS.into(),
                        line: *line,
                    });
                    drains.insert(drain.to_string());
                }
            }
            let dummies: Vec<_> = self.dummies.iter().filter(|d| d.0 == level).collect();
            for (idx, (_, source, drain, line)) in dummies.iter().enumerate() {
                for n in [source, drain] {
                    if !known.contains(n) {
                        return self.fail(*line, format!("unknown net `{n}`"));
                    }
                }
                if !below.contains(source) {
                    return self.fail(*line, format!("level {level} dummy has no path to the tail: its source `{source}` is not a drain of the level below"));
                }
                let tag = if dummies.len() > 1 { format!("{level}{}", (b'A' + idx as u8) as char) } else { level.to_string() };
                devices.push(DeviceSpec {
                    name: format!("MD{tag}"),
                    kind: DeviceKind::Nmos,
                    role: Role::Pair(level),
                    drain: drain.to_string(),
                    gate: VDD.into(),
                    source: source.to_string(),
                    bulk: VSS.into(),
                    line: *line,
                });
                drains.insert(drain.to_string());
            }
            below = drains;
        }
        if let Some(d) = self.dummies.iter().find(|d| d.0 > levels) {
            return self.fail(d.3, format!("dummy at level {} above the highest pair (level {levels})", d.0));
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const BUF: &str = "cell mcml_buf_x1\ndrive X1\nsizes 1\ninput A\noutput Z\npins A_P A_N Z_P Z_N\nnet S\ntail S\npair 1 A S Z_N Z_P\nload Z_P\nload Z_N\n";

    fn parse(t: &str) -> Result<Description> {
        Description::parse(Path::new("t.cell"), t)
    }

    fn error_of(t: &str) -> String {
        parse(t).unwrap_err().0
    }

    #[test]
    fn buffer_expands_to_five_devices() {
        let d = parse(BUF).unwrap();
        assert_eq!(d.devices.len(), 5);
        assert_eq!(d.pin_groups, vec![vec!["A_P".to_string(), "A_N".to_string()], vec!["Z_P".into(), "Z_N".into()]]);
        let p = d.devices.iter().find(|x| x.name == "M1P").unwrap();
        assert_eq!((p.gate.as_str(), p.drain.as_str(), p.source.as_str()), ("A_P", "Z_N", "S"));
    }

    #[test]
    fn unknown_net_is_named_with_line() {
        let e = error_of(&BUF.replace("load Z_N", "load Y_N"));
        assert!(e.starts_with("t.cell:11:") && e.contains("Y_N"), "{e}");
    }

    #[test]
    fn pair_with_one_side_missing_is_rejected() {
        let e = error_of(&BUF.replace("pair 1 A S Z_N Z_P", "pair 1 A S Z_N"));
        assert!(e.contains("t.cell:9:") && e.contains("both sides"), "{e}");
    }

    #[test]
    fn drive_outside_range_is_rejected() {
        let e = error_of(&BUF.replace("drive X1", "drive X16"));
        assert!(e.contains("t.cell:2:") && e.contains("X16"), "{e}");
    }

    #[test]
    fn level_without_path_to_tail_is_rejected() {
        let t = BUF.replace("net S", "net S T").replace("pair 1 A S Z_N Z_P", "pair 1 A T Z_N Z_P");
        let e = error_of(&t);
        assert!(e.contains("t.cell:9:") && e.contains("no path to the tail"), "{e}");
        // A level-2 pair sitting on the tail directly is wrong too.
        let t = BUF.replace("input A", "input A B").replace("pins A_P A_N", "pins A_P A_N B_P B_N")
            .replace("net S", "net S X").replace("pair 1 A S Z_N Z_P", "pair 1 B S X Z_P\npair 2 A S Z_N Z_P");
        let e = error_of(&t);
        assert!(e.contains("level 2") && e.contains("no path to the tail"), "{e}");
    }

    #[test]
    fn fill_takes_only_its_width() {
        let d = parse("cell mcml_fill_x2\nfill 2\n").unwrap();
        assert_eq!(d.kind, Kind::Fill(2));
        let e = error_of("cell f\nfill 2\ndrive X1\n");
        assert!(e.contains("t.cell:2:"), "{e}");
        assert!(error_of("cell f\ntap 3\n").contains("t.cell:2:"));
    }

    #[test]
    fn pins_line_only_where_there_are_signals() {
        // The bias cell has no signal pins and needs no `pins` line ...
        let d = parse("cell b\ndrive X1\nsizes bias\nnet x\nnmos MA x VN VSS\npmos MB x VP VDD\n").unwrap();
        assert!(d.pin_groups.is_empty());
        // ... a cell with signals still does.
        let e = error_of(&BUF.replace("pins A_P A_N Z_P Z_N\n", ""));
        assert!(e.contains("no `pins` line"), "{e}");
    }

    #[test]
    fn dummy_stands_on_the_level_below_with_its_gate_high() {
        let and2 = "cell a\ndrive X1\nsizes 2\ninput A B\noutput Z\npins A_P A_N B_P B_N Z_P Z_N\nnet S X Y\ntail S\npair 1 B S X Y\npair 2 A X Z_N Z_P\ndummy 2 Y Z_P\nload Z_P\nload Z_N\n";
        let d = parse(and2).unwrap();
        let m = d.devices.iter().find(|x| x.name == "MD2").unwrap();
        assert_eq!((m.gate.as_str(), m.source.as_str(), m.drain.as_str(), &m.role), ("VDD", "Y", "Z_P", &Role::Pair(2)));
        let e = error_of(&and2.replace("dummy 2 Y Z_P", "dummy 2 S Z_P"));
        assert!(e.contains("t.cell:11:") && e.contains("no path to the tail"), "{e}");
        let e = error_of(&and2.replace("dummy 2 Y Z_P", "dummy 3 Y Z_P"));
        assert!(e.contains("t.cell:11:") && e.contains("above the highest pair"), "{e}");
    }

    #[test]
    fn pins_must_pair_p_with_n() {
        let e = error_of(&BUF.replace("pins A_P A_N Z_P Z_N", "pins A_P Z_P A_N Z_N"));
        assert!(e.contains("t.cell:6:"), "{e}");
    }
}
