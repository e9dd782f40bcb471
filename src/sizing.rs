//! Device sizes per stack level and drive, as found by the ngspice benches in
//! `spice/` and written to `tech/sizes.json`. Descriptions name an entry of
//! this table; nothing is copied by hand.

use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::description::{Drive, Role};
use crate::rules::{Error, NM_PER_UM, Nm, Result};

/// Index of the hold pair in a latch entry's `pair` list (clock, data, hold).
const HOLD_PAIR: usize = 2;

#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
struct RawSize {
    wf: f64,
    nf: u32,
    l: f64,
}

/// One device: `nf` fingers of width `wf` and length `l`, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Size {
    pub wf: Nm,
    pub nf: u32,
    pub l: Nm,
}

impl Size {
    pub fn total_w(&self) -> Nm {
        self.wf * self.nf as Nm
    }
}

/// One drive of one table entry. MCML entries give `tail`, `pair` and
/// `load`; circuits with named devices (converters, bias) give `devices`.
#[derive(Clone, Debug, Deserialize)]
struct RawEntry {
    tail: Option<RawSize>,
    #[serde(default)]
    pair: Vec<RawSize>,
    load: Option<RawSize>,
    #[serde(default)]
    devices: std::collections::BTreeMap<String, RawSize>,
    #[serde(default)]
    resistors: std::collections::BTreeMap<String, RawRes>,
}

/// One rppd segment: body width and length, in um.
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
struct RawRes {
    w: f64,
    l: f64,
}

#[derive(Clone, Debug)]
pub struct Sizing {
    path: PathBuf,
    json: serde_json::Value,
}

impl Sizing {
    pub fn load(path: &Path) -> Result<Sizing> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error(format!("{}: cannot read sizing table: {e}", path.display())))?;
        let json = serde_json::from_str(&text)
            .map_err(|e| Error(format!("{}: sizing table is not valid JSON: {e}", path.display())))?;
        Ok(Sizing { path: path.to_path_buf(), json })
    }

    fn entry(&self, key: &str, drive: Drive) -> Result<RawEntry> {
        let v = self
            .json
            .get("levels")
            .and_then(|l| l.get(key))
            .and_then(|l| l.get(drive.name()))
            .ok_or_else(|| Error(format!("{}: no entry levels.{key}.{}", self.path.display(), drive.name())))?;
        serde_json::from_value(v.clone())
            .map_err(|e| Error(format!("{}: levels.{key}.{}: {e}", self.path.display(), drive.name())))
    }

    /// The size of a device of `role` in a cell sized by entry `key`.
    pub fn size(&self, key: &str, drive: Drive, role: &Role, grid: Nm) -> Result<Size> {
        let e = self.entry(key, drive)?;
        let missing = |what: &str| {
            Error(format!("{}: levels.{key}.{} has no {what}", self.path.display(), drive.name()))
        };
        let (raw, what) = match role {
            Role::Tail => (e.tail.ok_or_else(|| missing("tail"))?, "tail".to_string()),
            Role::Load => (e.load.ok_or_else(|| missing("load"))?, "load".to_string()),
            Role::Pair(level) => (
                *e.pair.get(level - 1).ok_or_else(|| {
                    Error(format!(
                        "{}: levels.{key}.{} has {} pair levels, the cell needs level {level}",
                        self.path.display(),
                        drive.name(),
                        e.pair.len()
                    ))
                })?,
                format!("pair[{}]", level - 1),
            ),
            // Latch entries list the clock, data and hold pairs.
            Role::Hold(_) => (
                *e.pair.get(HOLD_PAIR).ok_or_else(|| missing(&format!("hold pair (pair[{HOLD_PAIR}])")))?,
                format!("pair[{HOLD_PAIR}]"),
            ),
            // A resistor is one segment: `wf` is its body width, `l` its body length.
            Role::Resistor(name) => {
                let r = e.resistors.get(name).ok_or_else(|| missing(&format!("resistor {name}")))?;
                (RawSize { wf: r.w, nf: 1, l: r.l }, format!("resistors.{name}"))
            }
            Role::Named(name) => {
                (*e.devices.get(name).ok_or_else(|| missing(&format!("device {name}")))?, format!("devices.{name}"))
            }
        };
        let to_nm = |um: f64, field: &str| -> Result<Nm> {
            let nm = (um * NM_PER_UM).round() as Nm;
            if um <= 0.0 || nm % grid != 0 || ((nm as f64) - um * NM_PER_UM).abs() > 1e-6 {
                return Err(Error(format!(
                    "{}: levels.{key}.{}.{what}.{field} = {um} um is not a positive multiple of the {grid} nm grid",
                    self.path.display(),
                    drive.name()
                )));
            }
            Ok(nm)
        };
        if raw.nf == 0 {
            return Err(Error(format!("{}: levels.{key}.{}.{what}.nf is 0", self.path.display(), drive.name())));
        }
        Ok(Size { wf: to_nm(raw.wf, "wf")?, nf: raw.nf, l: to_nm(raw.l, "l")? })
    }
}
