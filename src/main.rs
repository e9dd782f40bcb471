//! The `pemsyn` command line; `pemsyn --help` says what each command does.

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use pemsyn::description::Description;
use pemsyn::rules::{Error, Kit, Result, Tech};
use pemsyn::sizing::Sizing;
use pemsyn::slice::{HEIGHTS, Height};
use pemsyn::{cell, write};

const HELP: &str = "\
pemsyn: MOS current-mode logic cells for IHP SG13G2, from a symbolic
description to DRC-clean layout.

usage:
  pemsyn build --out DIR [--sizes FILE] [--height N] DESCRIPTION...
      every cell of each description (one per drive or fill width) at each
      slice height its `heights` line lists (2 alone if none) into
      DIR/<cell>/: GDS, LEF, the Verilog wrapper of the drive and the cell
      view (<cell>.json, docs/views.md); a cell is written whole or not at
      all. --height N (repeatable): only the height of N half-rows (kit
      rows): 2 (names as described) or 1 (names + `_r1`); a description
      that does not list it is refused
  pemsyn list [--height N] DESCRIPTION...
      the cells the descriptions give at their heights, one a line: name,
      class, folder, half-rows
  pemsyn site --out FILE
      the LEF sites of the slice heights
  pemsyn tech [--sizes FILE]
      the process view on stdout (JSON, docs/views.md): corners, supplies,
      layers, the kit's rule table, slice, electrical targets, drives
  pemsyn --help | --version

The kit is read from $PDK_ROOT/ihp-sg13g2 ($PDK_ROOT defaults to /opt/pdk);
--sizes defaults to tech/sizes.json.";

fn main() -> ExitCode {
    match run(std::env::args().skip(1).collect()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("pemsyn: {e}");
            ExitCode::FAILURE
        }
    }
}

fn usage(msg: &str) -> Error {
    Error(format!("{msg}\nrun `pemsyn --help` for the commands"))
}

fn run(args: Vec<String>) -> Result<()> {
    let mut out: Option<PathBuf> = None;
    let mut sizes = PathBuf::from("tech/sizes.json");
    let mut inputs = Vec::new();
    let mut heights: Vec<Height> = Vec::new();
    let mut it = args.iter();
    let cmd = it.next().ok_or_else(|| usage("no command"))?;
    match cmd.as_str() {
        "--help" | "-h" | "help" => {
            println!("{HELP}");
            return Ok(());
        }
        "--version" | "-V" => {
            println!("pemsyn {}", env!("CARGO_PKG_VERSION"));
            return Ok(());
        }
        _ => {}
    }
    while let Some(a) = it.next() {
        match a.as_str() {
            "--out" => out = Some(it.next().map(PathBuf::from).ok_or_else(|| usage("--out needs a path"))?),
            "--sizes" => sizes = it.next().map(PathBuf::from).ok_or_else(|| usage("--sizes needs a path"))?,
            "--height" => {
                let n = it.next().ok_or_else(|| usage("--height needs a number of half-rows"))?;
                let h = n.parse().ok().and_then(Height::of).ok_or_else(|| {
                    let known: Vec<String> = HEIGHTS.iter().map(|h| h.half_rows.to_string()).collect();
                    usage(&format!("--height {n}: the slice heights are {} half-rows", known.join(" or ")))
                })?;
                if !heights.contains(&h) {
                    heights.push(h);
                }
            }
            s if s.starts_with("--") => return Err(usage(&format!("unknown option {s}"))),
            s => inputs.push(PathBuf::from(s)),
        }
    }
    // Each description at the heights it lists, unless --height names some:
    // then those, and a description that does not list one is refused.
    let heights_of = |d: &Description| -> Vec<Height> { if heights.is_empty() { d.heights.clone() } else { heights.clone() } };
    let needs_out = || out.clone().ok_or_else(|| usage(&format!("`{cmd}` needs --out")));
    match cmd.as_str() {
        "list" => {
            if inputs.is_empty() {
                return Err(usage("`list` needs descriptions"));
            }
            let mut text = String::new();
            for path in &inputs {
                for d in Description::load(path)? {
                    for h in &heights_of(&d) {
                        if !d.heights.contains(h) {
                            return Err(Error(format!(
                                "{}: cell {}: height {} is not in the description's `heights`",
                                path.display(),
                                d.cell,
                                h.half_rows
                            )));
                        }
                        text += &format!("{} {} {} {}\n", h.cell_name(&d.cell), d.class().name(), d.folder().display(), h.half_rows);
                    }
                }
            }
            print!("{text}");
            Ok(())
        }
        "site" => {
            let lef = write::site_lef(&tech()?)?;
            write::write_all(&[(needs_out()?, lef.into_bytes())])
        }
        "tech" => {
            let tech = tech()?;
            println!("{}", write::process_view(&tech, &Sizing::load(&sizes)?)?);
            Ok(())
        }
        "build" => {
            let out = needs_out()?;
            if inputs.is_empty() {
                return Err(usage("`build` needs descriptions"));
            }
            let tech = tech()?;
            let sizing = Sizing::load(&sizes)?;
            let (mut failed, mut cells) = (0, 0);
            for path in &inputs {
                let descs = match Description::load(path) {
                    Ok(d) => d,
                    Err(e) => {
                        eprintln!("pemsyn: {e}");
                        failed += 1;
                        continue;
                    }
                };
                for desc in &descs {
                    for h in heights_of(desc) {
                        cells += 1;
                        if let Err(e) = build_one(&tech, &sizing, desc, h, &out) {
                            eprintln!("pemsyn: {e}");
                            failed += 1;
                        }
                    }
                }
            }
            if failed > 0 { Err(Error(format!("{failed} of {cells} cell(s) or description(s) failed"))) } else { Ok(()) }
        }
        _ => Err(usage(&format!("unknown command `{cmd}`"))),
    }
}

fn tech() -> Result<Tech> {
    Tech::load(&Kit::from_env()?)
}

/// Every view of a cell is made in memory first; files are written only if all succeed.
fn build_one(tech: &Tech, sizing: &Sizing, desc: &Description, height: Height, out: &Path) -> Result<()> {
    let c = cell::build(tech, desc, sizing, height)?;
    let dir = out.join(&c.name);
    let mut files = vec![
        (dir.join(format!("{}.gds", c.name)), write::gds(tech, &c)?),
        (dir.join(format!("{}.lef", c.name)), write::lef(tech, &c)?.into_bytes()),
        (dir.join(format!("{}.json", c.name)), write::cell_view(tech, desc, sizing, &c)?.into_bytes()),
    ];
    if let Some(v) = write::wrapper(desc, &c.name) {
        files.push((dir.join(format!("{}.v", c.name)), v.into_bytes()));
    }
    write::write_all(&files)
}
