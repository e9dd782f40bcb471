//! Symbolic cell description: the text a library designer writes for one
//! MCML function, `cells/<function>/<cell>.cell`. The format is documented in
//! `docs/description.md`.
//!
//! One description gives a cell for each drive it lists (each drive a row of
//! the sizing table), or a fill for each width. Parsing expands the MCML
//! shorthand (`tail`, `pair`, `load`) into plain devices and checks the
//! circuit before anything is drawn: every net is known, every pair has
//! both sides, every level stands on the one below it and the lowest on the
//! tail, and the stated logic reads only the cell's inputs. Errors name the
//! file and the line.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::logic::Expr;
use crate::process::{BIAS_NETS, SUPPLIES};
use crate::rules::{Error, Result};
use crate::slice::{HEIGHTS, Height, SITE_COLUMNS};

/// Supply and bias nets every cell has; they reach it by abutment.
pub const VDD: &str = SUPPLIES[0];
pub const VSS: &str = SUPPLIES[1];
pub const VN: &str = BIAS_NETS[0];
pub const VP: &str = BIAS_NETS[1];
pub const GLOBAL_NETS: [&str; 4] = [VDD, VSS, VN, VP];

/// A drive: a row of the sizing table, named `X<n>`. Tail current and
/// device widths scale with n; the cell name ends in `_x<n>`.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Drive {
    pub name: String,
    pub factor: u32,
}

impl Drive {
    pub fn parse(s: &str) -> Option<Drive> {
        let n: u32 = s.strip_prefix('X')?.parse().ok().filter(|&n| n >= 1)?;
        (format!("X{n}") == s).then(|| Drive { name: s.to_string(), factor: n })
    }
}

/// What kind of cell the description gives, for the tools that treat kinds
/// apart (benches, Liberty, the block flow).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Class {
    Combinational,
    Latch,
    FlipFlop,
    /// Drives the bias tracks; no signal pins.
    Bias,
    /// Has a full-swing CMOS pin.
    Converter,
    /// No devices: fill and tap.
    Passive,
}

impl Class {
    pub fn name(self) -> &'static str {
        match self {
            Class::Combinational => "combinational",
            Class::Latch => "latch",
            Class::FlipFlop => "flipflop",
            Class::Bias => "bias",
            Class::Converter => "converter",
            Class::Passive => "passive",
        }
    }
}

/// A latch (`Q` follows `D` while the clock is high) or a flip-flop (`Q`
/// takes `D` at the clock's rising edge).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Sequential {
    pub flipflop: bool,
    pub q: String,
    pub d: String,
    pub clock: String,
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
    /// Frame only (rails, guard strips, bias tracks), this many columns wide.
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

/// One cell: a description at one drive (or a fill at one width).
#[derive(Clone, Debug)]
pub struct Description {
    pub path: PathBuf,
    /// Cell name: GDS structure, LEF macro, CDL subcircuit (`mcml_mux2_x1`).
    pub cell: String,
    /// The `cell` statement: the function's name and its behavioural model's
    /// Verilog module (`mcml_mux2`).
    pub model: String,
    pub kind: Kind,
    /// The sizing-table row; `None` for fill, tap and a description that
    /// lists no drives (sized by its entry's only row).
    pub drive: Option<Drive>,
    /// Which entry of the sizing table ("1", "2", "3", "latch", ...); empty for fill and tap.
    pub sizes: String,
    pub signals: Vec<Signal>,
    /// Signal pins left to right, grouped: a differential pair, or one CMOS pin.
    pub pin_groups: Vec<Vec<String>>,
    pub devices: Vec<DeviceSpec>,
    /// Differential storage nodes (latches, flip-flops) whose rails are kept apart.
    pub storage: Vec<String>,
    /// Output signal and its function, for combinational cells and converters.
    pub logic: Vec<(String, Expr)>,
    pub sequential: Option<Sequential>,
    /// The slice heights the cell is generated at (`heights`; the two-row
    /// slice alone where the description gives none): only those that
    /// route, so the set built at each height has one source.
    pub heights: Vec<Height>,
}

impl Description {
    /// Every cell a description file gives, one per drive or fill width.
    pub fn load(path: &Path) -> Result<Vec<Description>> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error(format!("{}: cannot read description: {e}", path.display())))?;
        Description::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Vec<Description>> {
        Parser { path: path.to_path_buf(), ..Parser::default() }.run(text)
    }

    pub fn pins(&self) -> impl Iterator<Item = &String> {
        self.pin_groups.iter().flatten()
    }

    /// A rail of an input signal.
    pub fn is_input(&self, rail: &str) -> bool {
        self.signals.iter().any(|s| s.input && s.rails().iter().any(|r| r == rail))
    }

    /// The function's folder, `cells/<function>/`, as the description's path gives it.
    pub fn folder(&self) -> PathBuf {
        self.path.parent().map(Path::to_path_buf).unwrap_or_default()
    }

    pub fn class(&self) -> Class {
        match (self.kind, &self.sequential) {
            (Kind::Fill(_) | Kind::Tap(_), _) => Class::Passive,
            (_, Some(s)) if s.flipflop => Class::FlipFlop,
            (_, Some(_)) => Class::Latch,
            _ if self.signals.is_empty() => Class::Bias,
            _ if self.signals.iter().any(|s| !s.differential) => Class::Converter,
            _ => Class::Combinational,
        }
    }
}

#[derive(Default)]
struct Parser {
    path: PathBuf,
    cell: Option<String>,
    /// Fill or tap: its kind and widths in sites.
    frame: Option<(fn(usize) -> Kind, Vec<usize>, usize)>,
    drives: Option<(Vec<Drive>, usize)>,
    /// Each height listed, with the drives it is limited to (`1:X2,X4`).
    heights: Option<(Vec<(Height, Option<Vec<String>>)>, usize)>,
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
    logic: Vec<(String, Expr, usize)>,
    sequential: Option<(Sequential, usize)>,
}

impl Parser {
    fn fail<T>(&self, line: usize, msg: impl AsRef<str>) -> Result<T> {
        Err(Error(format!("{}:{line}: {}", self.path.display(), msg.as_ref())))
    }

    fn run(mut self, text: &str) -> Result<Vec<Description>> {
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
                "drives" => {
                    if args.is_empty() {
                        return self.fail(line, "`drives` needs at least one drive (X1, X2, ...)");
                    }
                    let mut drives = Vec::new();
                    for a in args {
                        let d = Drive::parse(a).map_or_else(
                            || self.fail(line, format!("drive `{a}` is not X followed by a whole number from 1")),
                            Ok,
                        )?;
                        if drives.contains(&d) {
                            return self.fail(line, format!("drive `{a}` is listed twice"));
                        }
                        drives.push(d);
                    }
                    self.drives = Some((drives, line));
                }
                "sizes" => self.sizes = Some(one(&self)?),
                "heights" => {
                    let known: Vec<String> = HEIGHTS.iter().map(|h| h.half_rows.to_string()).collect();
                    if args.is_empty() {
                        return self.fail(line, format!("`heights` needs at least one slice height ({} half-rows)", known.join(" or ")));
                    }
                    let mut heights: Vec<(Height, Option<Vec<String>>)> = Vec::new();
                    for a in args {
                        let (n, drives) = match a.split_once(':') {
                            Some((n, d)) => (n, Some(d.split(',').map(str::to_string).collect::<Vec<_>>())),
                            None => (*a, None),
                        };
                        let h = n.parse().ok().and_then(Height::of).map_or_else(
                            || self.fail(line, format!("height `{n}` is not a slice height ({} half-rows)", known.join(" or "))),
                            Ok,
                        )?;
                        if heights.iter().any(|(k, _)| *k == h) {
                            return self.fail(line, format!("height `{n}` is listed twice"));
                        }
                        heights.push((h, drives));
                    }
                    self.heights = Some((heights, line));
                }
                "fill" | "tap" => {
                    if args.is_empty() || (key == "tap" && args.len() > 1) {
                        return self.fail(line, format!("`{key}` takes {} width in sites", if key == "tap" { "one" } else { "at least one" }));
                    }
                    let mut sites = Vec::new();
                    for n in args {
                        let w: usize = n
                            .parse()
                            .ok()
                            .filter(|&w| w > 0)
                            .map_or_else(|| self.fail(line, format!("`{key}` width `{n}` is not a whole number of sites")), Ok)?;
                        sites.push(w);
                    }
                    self.frame = Some((if key == "fill" { Kind::Fill } else { Kind::Tap }, sites, line));
                }
                "logic" => {
                    let text = args.join(" ");
                    let Some((out, expr)) = text.split_once('=') else {
                        return self.fail(line, "`logic OUTPUT = EXPRESSION`");
                    };
                    let e = Expr::parse(expr).map_or_else(|e| self.fail(line, format!("logic of `{}`: {e}", out.trim())), Ok)?;
                    self.logic.push((out.trim().to_string(), e, line));
                }
                "latch" | "flipflop" => match args {
                    [q, d, ck] => {
                        if self.sequential.is_some() {
                            return self.fail(line, "a cell has one `latch` or `flipflop` statement");
                        }
                        let seq = Sequential { flipflop: key == "flipflop", q: q.to_string(), d: d.to_string(), clock: ck.to_string() };
                        self.sequential = Some((seq, line));
                    }
                    _ => return self.fail(line, format!("`{key} Q D CLOCK`")),
                },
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

    fn finish(self) -> Result<Vec<Description>> {
        let last = 0;
        let cell = self.cell.clone().map_or_else(|| self.fail(last, "no `cell` line"), Ok)?;
        self.check_height_drives()?;
        let blank = |name: String, kind: Kind| Description {
            path: self.path.to_path_buf(),
            cell: name,
            model: cell.clone(),
            kind,
            drive: None,
            sizes: String::new(),
            signals: vec![],
            pin_groups: vec![],
            devices: vec![],
            storage: vec![],
            logic: vec![],
            sequential: None,
            heights: self.heights(None),
        };
        if let Some((kind, sites, line)) = &self.frame {
            let extra = self.drives.is_some()
                || self.sizes.is_some()
                || self.pins.is_some()
                || !self.signals.is_empty()
                || !self.tails.is_empty()
                || !self.pairs.is_empty()
                || !self.dummies.is_empty()
                || !self.loads.is_empty()
                || !self.named.is_empty()
                || !self.storage.is_empty()
                || !self.internal.is_empty()
                || !self.logic.is_empty()
                || self.sequential.is_some();
            if extra {
                return self.fail(*line, "a fill or tap cell takes only `cell` and its width");
            }
            // A fill comes in several widths, named by their sites; a tap in one.
            let several = sites.len() > 1;
            return Ok(sites
                .iter()
                .map(|&n| blank(if several { format!("{cell}{n}") } else { cell.clone() }, kind(n * SITE_COLUMNS)))
                .collect());
        }
        let circuit = self.circuit(&cell)?;
        Ok(match &self.drives {
            None => vec![Description { drive: None, ..circuit }],
            Some((drives, _)) => drives
                .iter()
                .map(|d| Description {
                    cell: format!("{cell}_x{}", d.factor),
                    drive: Some(d.clone()),
                    heights: self.heights(Some(d)),
                    ..circuit.clone()
                })
                .collect(),
        })
    }

    /// The heights listed for `drive` (a height limited to some drives
    /// only for those), or the two-row slice alone.
    fn heights(&self, drive: Option<&Drive>) -> Vec<Height> {
        let Some((listed, _)) = &self.heights else { return vec![HEIGHTS[0]] };
        let at = |only: &Option<Vec<String>>| match (only, drive) {
            (None, _) => true,
            (Some(only), Some(d)) => only.contains(&d.name),
            (Some(_), None) => false,
        };
        listed.iter().filter(|(_, only)| at(only)).map(|(h, _)| *h).collect()
    }

    /// Every drive a `heights` line limits a height to is one of the
    /// description's drives.
    fn check_height_drives(&self) -> Result<()> {
        let Some((listed, line)) = &self.heights else { return Ok(()) };
        let drives: Vec<&str> = self.drives.iter().flat_map(|(d, _)| d.iter().map(|d| d.name.as_str())).collect();
        for (h, only) in listed {
            for d in only.iter().flatten() {
                if !drives.contains(&d.as_str()) {
                    return self.fail(*line, format!("height {} lists drive `{d}`, which the `drives` line does not give", h.half_rows));
                }
            }
        }
        Ok(())
    }

    /// The circuit of the description, for any drive.
    fn circuit(&self, cell: &str) -> Result<Description> {
        let last = 0;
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
        self.check_logic()?;
        Ok(Description {
            path: self.path.to_path_buf(),
            cell: cell.to_string(),
            model: cell.to_string(),
            kind: Kind::Circuit,
            drive: None,
            sizes,
            signals: self.signals.iter().map(|s| s.0.clone()).collect(),
            pin_groups,
            devices,
            storage: self.storage.iter().map(|s| s.0.clone()).collect(),
            logic: self.logic.iter().map(|(o, e, _)| (o.clone(), e.clone())).collect(),
            sequential: self.sequential.as_ref().map(|s| s.0.clone()),
            heights: self.heights(None),
        })
    }

    /// Every output has its function stated once (`logic`, or the Q of a
    /// `latch`/`flipflop`), and a function reads inputs only; every input is
    /// read by some function.
    fn check_logic(&self) -> Result<()> {
        let is = |name: &str, input: bool| self.signals.iter().any(|(s, _)| s.name == name && s.input == input);
        let mut stated: BTreeMap<&str, usize> = BTreeMap::new();
        let mut read = BTreeSet::new();
        for (out, e, line) in &self.logic {
            if !is(out, false) {
                return self.fail(*line, format!("`logic {out}`: `{out}` is not an output"));
            }
            if stated.insert(out, *line).is_some() {
                return self.fail(*line, format!("the logic of `{out}` is stated twice"));
            }
            for sig in e.signals() {
                if !is(&sig, true) {
                    return self.fail(*line, format!("logic of `{out}` reads `{sig}`, which is not an input"));
                }
                read.insert(sig);
            }
        }
        if let Some((seq, line)) = &self.sequential {
            if !is(&seq.q, false) {
                return self.fail(*line, format!("`{}` is not an output", seq.q));
            }
            for sig in [&seq.d, &seq.clock] {
                if !is(sig, true) {
                    return self.fail(*line, format!("`{sig}` is not an input"));
                }
                read.insert(sig.clone());
            }
            if stated.insert(&seq.q, *line).is_some() {
                return self.fail(*line, format!("the logic of `{}` is stated twice", seq.q));
            }
        }
        if let Some((sig, line)) = self.signals.iter().find(|(s, _)| !s.input && !stated.contains_key(s.name.as_str())) {
            return self.fail(*line, format!("output `{}` has no `logic` (or `latch`/`flipflop`) statement", sig.name));
        }
        if let Some((sig, line)) = self.signals.iter().find(|(s, _)| s.input && !read.contains(&s.name)) {
            return self.fail(*line, format!("input `{}` is read by no `logic` statement", sig.name));
        }
        Ok(())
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

    const BUF: &str = "cell mcml_buf\ndrives X1\nsizes 1\ninput A\noutput Z\npins A_P A_N Z_P Z_N\nnet S\ntail S\npair 1 A S Z_N Z_P\nload Z_P\nload Z_N\nlogic Z = A\n";

    fn parse_all(t: &str) -> Result<Vec<Description>> {
        Description::parse(Path::new("cells/buf/t.cell"), t)
    }

    fn parse(t: &str) -> Result<Description> {
        Ok(parse_all(t)?.remove(0))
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
        assert!(e.starts_with("cells/buf/t.cell:11:") && e.contains("Y_N"), "{e}");
    }

    #[test]
    fn pair_with_one_side_missing_is_rejected() {
        let e = error_of(&BUF.replace("pair 1 A S Z_N Z_P", "pair 1 A S Z_N"));
        assert!(e.contains("cells/buf/t.cell:9:") && e.contains("both sides"), "{e}");
    }

    #[test]
    fn one_cell_per_drive_named_by_its_factor() {
        let cells = parse_all(&BUF.replace("drives X1", "drives X1 X16")).unwrap();
        let names: Vec<_> = cells.iter().map(|c| (c.cell.as_str(), c.drive.as_ref().unwrap().factor)).collect();
        assert_eq!(names, [("mcml_buf_x1", 1), ("mcml_buf_x16", 16)]);
        assert!(cells.iter().all(|c| c.model == "mcml_buf" && c.folder() == Path::new("cells/buf")));
        for bad in ["drives X0", "drives 4", "drives X04", "drives X1 X1"] {
            let e = error_of(&BUF.replace("drives X1", bad));
            assert!(e.contains("t.cell:2:"), "{bad}: {e}");
        }
    }

    #[test]
    fn heights_default_to_two_rows_and_are_checked() {
        let half_rows = |d: &Description| d.heights.iter().map(|h| h.half_rows).collect::<Vec<_>>();
        assert_eq!(half_rows(&parse(BUF).unwrap()), [2]);
        assert_eq!(half_rows(&parse(&BUF.replace("sizes 1", "heights 2 1\nsizes 1")).unwrap()), [2, 1]);
        let fills = parse_all("cell f\nheights 1\nfill 1 2\n").unwrap();
        assert!(fills.iter().all(|d| half_rows(d) == [1]));
        let by_drive = parse_all(&BUF.replace("drives X1", "drives X1 X2\nheights 2 1:X2")).unwrap();
        assert_eq!(by_drive.iter().map(half_rows).collect::<Vec<_>>(), [vec![2], vec![2, 1]]);
        assert!(parse_all("cell f\nheights 1:X1\nfill 1\n").unwrap_err().0.contains("t.cell:2:"));
        for bad in ["heights", "heights 3", "heights 2 2", "heights x", "heights 2 1:X4"] {
            let e = error_of(&BUF.replace("sizes 1", &format!("{bad}\nsizes 1")));
            assert!(e.contains("t.cell:3:"), "{bad}: {e}");
        }
    }

    #[test]
    fn logic_reads_inputs_and_states_every_output() {
        let d = parse(BUF).unwrap();
        assert_eq!(d.class(), Class::Combinational);
        assert_eq!(d.logic[0].1.to_verilog(), "A");
        let e = error_of(&BUF.replace("logic Z = A", "logic Z = A & B"));
        assert!(e.contains("t.cell:12:") && e.contains("`B`"), "{e}");
        let e = error_of(&BUF.replace("logic Z = A\n", ""));
        assert!(e.contains("output `Z`"), "{e}");
        let e = error_of(&BUF.replace("logic Z = A", "logic Z = A &"));
        assert!(e.contains("t.cell:12:") && e.contains("logic of `Z`"), "{e}");
        let e = error_of(&BUF.replace("logic Z = A", "logic Z = A\nlogic Z = ~A"));
        assert!(e.contains("twice"), "{e}");
    }

    #[test]
    fn level_without_path_to_tail_is_rejected() {
        let t = BUF.replace("net S", "net S T").replace("pair 1 A S Z_N Z_P", "pair 1 A T Z_N Z_P");
        let e = error_of(&t);
        assert!(e.contains("cells/buf/t.cell:9:") && e.contains("no path to the tail"), "{e}");
        // A level-2 pair sitting on the tail directly is wrong too.
        let t = BUF.replace("input A", "input A B").replace("pins A_P A_N", "pins A_P A_N B_P B_N")
            .replace("net S", "net S X").replace("pair 1 A S Z_N Z_P", "pair 1 B S X Z_P\npair 2 A S Z_N Z_P")
            .replace("logic Z = A", "logic Z = A & B");
        let e = error_of(&t);
        assert!(e.contains("level 2") && e.contains("no path to the tail"), "{e}");
    }

    #[test]
    fn fill_takes_only_its_widths() {
        let cells = parse_all("cell mcml_fill\nfill 1 4\n").unwrap();
        let got: Vec<_> = cells.iter().map(|c| (c.cell.as_str(), c.kind, c.class())).collect();
        assert_eq!(got, [("mcml_fill1", Kind::Fill(SITE_COLUMNS), Class::Passive), ("mcml_fill4", Kind::Fill(4 * SITE_COLUMNS), Class::Passive)]);
        let tap = parse("cell mcml_tap\ntap 2\n").unwrap();
        assert_eq!((tap.cell.as_str(), tap.kind), ("mcml_tap", Kind::Tap(2 * SITE_COLUMNS)));
        let e = error_of("cell f\nfill 2\ndrives X1\n");
        assert!(e.contains("t.cell:2:"), "{e}");
        assert!(error_of("cell f\ntap 0\n").contains("t.cell:2:"));
        assert!(error_of("cell f\ntap 1 2\n").contains("t.cell:2:"));
    }

    #[test]
    fn pins_line_only_where_there_are_signals() {
        // The bias cell has no signal pins and needs no `pins` line ...
        let d = parse("cell b\nsizes bias\nnet x\nnmos MA x VN VSS\npmos MB x VP VDD\n").unwrap();
        assert!(d.pin_groups.is_empty());
        assert_eq!((d.cell.as_str(), d.drive.clone(), d.class()), ("b", None, Class::Bias));
        // ... a cell with signals still does.
        let e = error_of(&BUF.replace("pins A_P A_N Z_P Z_N\n", ""));
        assert!(e.contains("no `pins` line"), "{e}");
    }

    #[test]
    fn dummy_stands_on_the_level_below_with_its_gate_high() {
        let and2 = "cell a\ndrives X1\nsizes 2\ninput A B\noutput Z\npins A_P A_N B_P B_N Z_P Z_N\nnet S X Y\ntail S\npair 1 B S X Y\npair 2 A X Z_N Z_P\ndummy 2 Y Z_P\nload Z_P\nload Z_N\nlogic Z = A & B\n";
        let d = parse(and2).unwrap();
        let m = d.devices.iter().find(|x| x.name == "MD2").unwrap();
        assert_eq!((m.gate.as_str(), m.source.as_str(), m.drain.as_str(), &m.role), ("VDD", "Y", "Z_P", &Role::Pair(2)));
        let e = error_of(&and2.replace("dummy 2 Y Z_P", "dummy 2 S Z_P"));
        assert!(e.contains("cells/buf/t.cell:11:") && e.contains("no path to the tail"), "{e}");
        let e = error_of(&and2.replace("dummy 2 Y Z_P", "dummy 3 Y Z_P"));
        assert!(e.contains("cells/buf/t.cell:11:") && e.contains("above the highest pair"), "{e}");
    }

    #[test]
    fn pins_must_pair_p_with_n() {
        let e = error_of(&BUF.replace("pins A_P A_N Z_P Z_N", "pins A_P Z_P A_N Z_N"));
        assert!(e.contains("cells/buf/t.cell:6:"), "{e}");
    }
}

