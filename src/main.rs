//! `pemsyn build --out DIR [--sizes FILE] CELL.cell...` generates each described
//! cell into DIR/<cell>/ as GDS, LEF and a JSON report of what was written.
//! `pemsyn site --out FILE` writes the LEF site of the slice.

use std::path::PathBuf;
use std::process::ExitCode;

use pemsyn::description::Description;
use pemsyn::rules::{Error, Kit, Result, Tech};
use pemsyn::sizing::Sizing;
use pemsyn::slice::{SITE_COLUMNS, Slice};
use pemsyn::{cell, write};

const USAGE: &str = "usage: pemsyn build --out DIR [--sizes FILE] DESCRIPTION...\n       pemsyn site --out FILE";

fn main() -> ExitCode {
    match run(std::env::args().skip(1).collect()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("pemsyn: {e}");
            ExitCode::FAILURE
        }
    }
}

fn run(args: Vec<String>) -> Result<()> {
    let mut out: Option<PathBuf> = None;
    let mut sizes = PathBuf::from("tech/sizes.json");
    let mut inputs = Vec::new();
    let mut it = args.iter();
    let cmd = it.next().ok_or_else(|| Error(USAGE.into()))?;
    while let Some(a) = it.next() {
        match a.as_str() {
            "--out" => out = it.next().map(PathBuf::from),
            "--sizes" => sizes = it.next().map(PathBuf::from).ok_or_else(|| Error(USAGE.into()))?,
            s if s.starts_with("--") => return Err(Error(format!("unknown option {s}\n{USAGE}"))),
            s => inputs.push(PathBuf::from(s)),
        }
    }
    let out = out.ok_or_else(|| Error(USAGE.into()))?;
    let tech = Tech::load(&Kit::from_env()?)?;
    match cmd.as_str() {
        "site" => {
            let s = Slice::new(&tech);
            write::write_all(&[(out, write::site_lef(s.col_pitch * SITE_COLUMNS as pemsyn::rules::Nm, s.height)?.into_bytes())])
        }
        "build" => {
            if inputs.is_empty() {
                return Err(Error(USAGE.into()));
            }
            let sizing = Sizing::load(&sizes)?;
            let mut failed = 0;
            for path in &inputs {
                if let Err(e) = build_one(&tech, &sizing, path, &out) {
                    eprintln!("pemsyn: {e}");
                    failed += 1;
                }
            }
            if failed > 0 { Err(Error(format!("{failed} of {} cell(s) failed", inputs.len()))) } else { Ok(()) }
        }
        _ => Err(Error(USAGE.into())),
    }
}

/// Every view of a cell is made in memory first; files are written only if all succeed.
fn build_one(tech: &Tech, sizing: &Sizing, path: &PathBuf, out: &PathBuf) -> Result<()> {
    let desc = Description::load(path)?;
    let c = cell::build(tech, &desc, sizing)?;
    let dir = out.join(&c.name);
    write::write_all(&[
        (dir.join(format!("{}.gds", c.name)), write::gds(tech, &c)?),
        (dir.join(format!("{}.lef", c.name)), write::lef(tech, &c)?.into_bytes()),
        (dir.join(format!("{}.json", c.name)), write::report(tech, &c).into_bytes()),
    ])
}
