//! Writers: GDS with gds21, LEF with lef21, the Verilog wrapper of a drive,
//! and the cell and process views (JSON) the other tools read. Everything is built in memory and
//! then written atomically, so a failed run leaves no half-written file.
//! Output is byte-identical from run to run: GDS timestamps are fixed.

use std::path::{Path, PathBuf};

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDbuPerMicron, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape, LefSite, LefSiteClass, LefSymmetry,
    LefUnits,
};
use rust_decimal::Decimal;

use serde_json::{Value, json};

use crate::cell::Cell;
use crate::description::{Description, Kind, VDD, VN, VP, VSS};
use crate::geom::{Lyr, Rect};
use crate::place;
use crate::process::{liberty_corners, summary_corners, BIAS_NETS, CHECK_CORNERS, CORNERS, SUPPLIES};
use crate::rules::{Error, METALS, NM_PER_UM, Nm, Result, Tech};
use crate::sizing::Sizing;
use crate::slice::{BIAS_METAL, HEIGHTS, SITE_COLUMNS, Slice};

fn um(nm: Nm) -> Decimal {
    Decimal::new(nm, 3).normalize()
}

/// The GDS of one cell: one structure, 1 nm database unit.
pub fn gds(t: &Tech, cell: &Cell) -> Result<Vec<u8>> {
    // A fixed date keeps the file identical from run to run.
    let epoch = chrono::NaiveDate::from_ymd_opt(2026, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("valid constant date");
    let dates = GdsDateTimes { modified: epoch, accessed: epoch };
    let mut s = GdsStruct::new(&cell.name);
    s.dates = dates.clone();
    for shape in &cell.layout.shapes {
        let Some((layer, datatype)) = shape.layer.gds(t) else { continue };
        let r = shape.rect;
        let p = |x: Nm, y: Nm| GdsPoint::new(x as i32, y as i32);
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: vec![p(r.x0, r.y0), p(r.x1, r.y0), p(r.x1, r.y1), p(r.x0, r.y1), p(r.x0, r.y0)],
            ..Default::default()
        }));
    }
    for l in &cell.layout.labels {
        let (layer, texttype) = t.metal(l.metal as usize).text;
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: l.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(l.x as i32, l.y as i32),
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new(&cell.name);
    lib.dates = dates;
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(s);
    let mut bytes = Vec::new();
    lib.write(&mut bytes).map_err(|e| Error(format!("cell {}: GDS write failed: {e:?}", cell.name)))?;
    Ok(bytes)
}

fn lef_rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn lef_layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(lef_rect).collect(),
        ..Default::default()
    }
}

fn header() -> LefLibrary {
    let mut lib = LefLibrary::new();
    lib.version = Some(Decimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.units = Some(LefUnits {
        database_microns: Some(LefDbuPerMicron::try_new(Decimal::from(1000)).expect("1000 is a LEF DBU")),
        ..Default::default()
    });
    lib
}

/// lef21 0.2 ends the opening `MACRO name ;` and `SITE name ;` and the
/// closing `END name ;` of a site with a semicolon that the LEF grammar does
/// not have there, and writes a site's `CLASS CORE;` without the space the
/// LEF lexer needs; OpenROAD rejects all three. This is the one repair pemsyn
/// makes to lef21's text, on top-level lines only (a macro's own
/// `SITE name ;` statement is indented and correct). `tests/lef_openroad.rs`
/// reads the result into OpenROAD, and checks that lef21's raw text is
/// still rejected, so the repair is dropped once lef21 is fixed.
pub fn repair_lef21(text: &str) -> String {
    let mut out = String::new();
    for line in text.lines() {
        let t = line.trim_end();
        let words: Vec<&str> = t.split_whitespace().collect();
        let top_level = !t.starts_with(char::is_whitespace);
        match words.as_slice() {
            [kw @ ("MACRO" | "SITE" | "END"), name, ";"] if top_level => {
                out.push_str(&format!("{kw} {name}"));
            }
            // `CLASS CORE;` in a site: LEF needs the space before `;`.
            _ if t.ends_with(';') && !t.ends_with(" ;") => {
                out.push_str(&t[..t.len() - 1]);
                out.push_str(" ;");
            }
            _ => out.push_str(t),
        }
        out.push('\n');
    }
    out
}

/// The LEF sites of the slice heights ([`HEIGHTS`]) in one file: each
/// `SITE_COLUMNS` columns wide and one slice of its height high.
pub fn site_lef(t: &Tech) -> Result<String> {
    let mut lib = header();
    for h in HEIGHTS {
        let s = Slice::new(t, h);
        lib.sites.push(LefSite {
            name: h.site(),
            class: LefSiteClass::Core,
            size: (um(s.col_pitch * SITE_COLUMNS as Nm), um(s.height)),
            symmetry: Some(vec![LefSymmetry::Y]),
            row_pattern: Default::default(),
        });
    }
    let text = lib.to_string().map_err(|e| Error(format!("site LEF: {e:?}")))?;
    Ok(repair_lef21(&text))
}

/// The LEF macro of one cell. A signal pin is its Metal2 stub and nothing
/// else: the block router then computes access on one short rectangle per
/// pin, not on all of the net's wiring, and never lands a route on the
/// cell's own wires. Every other metal is an obstruction, cut clear of the
/// ports so that no obstruction covers a pin (a router may take such a pin
/// for blocked). See docs/slice.md (Pins).
pub fn lef(t: &Tech, cell: &Cell) -> Result<String> {
    let mut m = LefMacro::new(&cell.name);
    m.class = Some(LefMacroClass::Core { tp: None });
    m.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(0, 0)), orient: Default::default() });
    m.origin = Some(LefPoint::new(0, 0));
    m.size = Some((um(cell.width), um(cell.height)));
    m.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    m.site = Some(cell.kind.site());
    let mut ports: Vec<(&str, u8, Rect)> = Vec::new();
    for p in &cell.pins {
        let (direction, use_, shape) = match p.name.as_str() {
            VDD => (LefPinDirection::Inout, LefPinUse::Power, Some(LefPinShape::Abutment)),
            VSS => (LefPinDirection::Inout, LefPinUse::Ground, Some(LefPinShape::Abutment)),
            n @ (VN | VP) if cell.bias_driven.contains(n) => {
                (LefPinDirection::Output { tristate: false }, LefPinUse::Analog, Some(LefPinShape::Abutment))
            }
            VN | VP => (LefPinDirection::Input, LefPinUse::Analog, Some(LefPinShape::Abutment)),
            n if cell.inputs.contains(n) => (LefPinDirection::Input, LefPinUse::Signal, None),
            _ => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal, None),
        };
        let mut layers = Vec::new();
        for n in 1..=crate::rules::METALS as u8 {
            let mut rects: Vec<Rect> = if n == p.metal { vec![p.rect] } else { vec![] };
            rects.extend(port_metal(cell, &p.name, n).filter(|r| !rects.contains(r)).collect::<Vec<_>>());
            ports.extend(rects.iter().map(|r| (p.name.as_str(), n, *r)));
            if !rects.is_empty() {
                layers.push(lef_layer(&t.metal(n as usize).name, &rects));
            }
        }
        m.pins.push(LefPin {
            name: p.name.clone(),
            direction: Some(direction),
            use_: Some(use_),
            shape,
            ports: vec![LefPort { class: None, layers }],
            ..Default::default()
        });
    }
    for n in 1..=crate::rules::METALS as u8 {
        let mut rects: Vec<Rect> = Vec::new();
        for s in cell.layout.on(Lyr::Metal(n)) {
            let mut parts = vec![s.rect];
            for (_, _, port) in ports.iter().filter(|(net, pn, _)| *pn == n && s.net.as_deref() == Some(*net)) {
                parts = parts.iter().flat_map(|r| r.minus(port)).collect();
            }
            rects.extend(parts.into_iter().filter(|r| !rects.contains(r)).collect::<Vec<_>>());
        }
        if !rects.is_empty() {
            m.obs.push(lef_layer(&t.metal(n as usize).name, &rects));
        }
    }
    let mut lib = header();
    lib.macros.push(m);
    let text = lib.to_string().map_err(|e| Error(format!("cell {}: LEF write failed: {e:?}", cell.name)))?;
    Ok(repair_lef21(&text))
}

/// Metal of net `pin` on metal `n` that belongs to its port besides the pin
/// shape. VDD and VSS carry all of theirs, as rails do. VN and VP carry what
/// lies above their bias track (the tap's Metal4 straps, where the block
/// feeds them); their drops to the devices are the cell's own wiring. A
/// signal pin carries nothing more.
fn port_metal<'a>(cell: &'a Cell, pin: &'a str, n: u8) -> impl Iterator<Item = Rect> + 'a {
    let carried = match pin {
        VDD | VSS => true,
        VN | VP => n > BIAS_METAL,
        _ => false,
    };
    cell.layout.on(Lyr::Metal(n)).filter(move |s| carried && s.net.as_deref() == Some(pin)).map(|s| s.rect)
}


/// The cell view (`docs/views.md`): what pemsyn knows of the cell, for the
/// Python, Tcl and Make side, so that none of them parses LEF, Verilog or
/// the description again; `scripts/readback.py` compares its layout part
/// with the GDS and LEF read by klayout.db.
pub fn cell_view(t: &Tech, desc: &Description, sizing: &Sizing, cell: &Cell) -> Result<String> {
    let mut layers: Vec<(i16, i16)> = cell.layout.shapes.iter().filter_map(|s| s.layer.gds(t)).collect();
    layers.extend(cell.layout.labels.iter().map(|l| t.metal(l.metal as usize).text));
    layers.sort();
    layers.dedup();
    let bbox = cell
        .layout
        .shapes
        .iter()
        .filter(|s| s.layer.gds(t).is_some())
        .map(|s| s.rect)
        .reduce(|a, b| a.union(&b))
        .unwrap_or(Rect::new(0, 0, 0, 0));
    let r = |r: &Rect| json!([r.x0, r.y0, r.x1, r.y1]);
    let pins: Vec<_> = cell
        .pins
        .iter()
        .map(|p| {
            json!({
                "name": p.name,
                "lef_layer": t.metal(p.metal as usize).name,
                "pin_layer": t.metal(p.metal as usize).pin,
                "text_layer": t.metal(p.metal as usize).text,
                "rect_nm": r(&p.rect),
            })
        })
        .collect();
    let folder = desc.folder();
    let path = |f: String| folder.join(f).display().to_string();
    let (sizes, itail) = match desc.kind {
        Kind::Circuit => (json!(desc.sizes), json!(sizing.row(&desc.sizes, desc.drive.as_ref())?.itail_ua())),
        _ => (Value::Null, Value::Null),
    };
    let mut logic: serde_json::Map<String, Value> =
        desc.logic.iter().map(|(o, e)| (o.clone(), json!(e.to_verilog()))).collect();
    if let Some(s) = &desc.sequential {
        logic.insert(s.q.clone(), json!(s.d));
    }
    let signals: Vec<_> = desc
        .signals
        .iter()
        .map(|s| {
            json!({
                "name": s.name,
                "direction": if s.input { "input" } else { "output" },
                "differential": s.differential,
                "rails": s.rails(),
            })
        })
        .collect();
    let bias: Vec<_> = BIAS_NETS
        .iter()
        .map(|n| json!({"name": n, "direction": if cell.bias_driven.contains(*n) { "output" } else { "input" }}))
        .collect();
    let mut view = json!({
        "cell": cell.name,
        "function": folder.file_name().map(|f| f.to_string_lossy().to_string()),
        "folder": folder.display().to_string(),
        "model": desc.model,
        "schematic": desc.cell,
        "cdl": path(format!("{}.cdl", desc.cell)),
        "verilog": verilog_files(desc, &cell.name).into_iter().map(|f| folder.join(f).display().to_string()).collect::<Vec<_>>(),
        "lef": path(format!("{}.lef", cell.name)),
        "drive": desc.drive.as_ref().map(|d| d.name.clone()),
        "drive_factor": desc.drive.as_ref().map(|d| d.factor),
        "class": desc.class().name(),
        "logic": logic,
        "signals": signals,
        "supplies": SUPPLIES,
        "bias": bias,
        "sizes": sizes,
        "itail_ua": itail,
        "width_nm": cell.width,
        "height_nm": cell.height,
        "half_rows": cell.kind.half_rows,
        "site": cell.kind.site(),
        "area_um2": (cell.width * cell.height) as f64 / (NM_PER_UM * NM_PER_UM),
        "gds_bbox_nm": r(&bbox),
        "layers": layers,
        "pins": pins,
        "devices": cell.device_count,
        "coupling_separation": cell.coupling_separation.name(),
        "storage": cell.storage.iter().map(|s| json!({
            "rails": s.rails,
            "min_nm": s.min,
            "seeds": s.seeds.iter().map(|(m, x, y)| json!({
                "layer": t.metal(*m as usize).drw, "x_nm": x, "y_nm": y,
            })).collect::<Vec<_>>(),
        })).collect::<Vec<_>>(),
    });
    if let Some(s) = &desc.sequential {
        view["clock"] = json!(s.clock);
    }
    Ok(serde_json::to_string_pretty(&view).expect("JSON of plain values") + "\n")
}

/// The Verilog files of a cell, in its function's folder: the behavioural
/// model, and the drive's wrapper where the cell is named apart from its
/// model (a description with drives, a fill of several widths, a height
/// whose names carry a suffix).
pub fn verilog_files(desc: &Description, cell: &str) -> Vec<String> {
    let mut files = vec![format!("{}.v", desc.model)];
    if cell != desc.model {
        files.push(format!("{cell}.v"));
    }
    files
}

/// The Verilog wrapper of one drive: a module named as the cell, with one
/// port a rail in pin order, that instances the function's behavioural
/// model. Every drive of a function behaves alike; only the name differs.
/// `None` where the cell is its model.
pub fn wrapper(desc: &Description, cell: &str) -> Option<String> {
    if cell == desc.model {
        return None;
    }
    let ports: Vec<String> =
        desc.pins().map(|p| format!("{} {p}", if desc.is_input(p) { "input" } else { "output" })).collect();
    let conns: Vec<String> = desc.pins().map(|p| format!(".{p}({p})")).collect();
    let model_file = desc.folder().join(format!("{}.v", desc.model));
    let head = format!(
        "// {}: generated by pemsyn from {}; the behaviour is `{}` in {}.\n`timescale 1ns/1ps\n",
        cell,
        desc.path.display(),
        desc.model,
        model_file.display()
    );
    let ports = if ports.is_empty() { String::new() } else { format!(" ({})", ports.join(", ")) };
    Some(format!("{head}module {}{ports};\n  {} model ({});\nendmodule\n", cell, desc.model, conns.join(", ")))
}

/// The process view (`docs/views.md`): corners, supplies, layers, the
/// kit's rule table, the slice and the electrical targets of the sizing
/// table, each defined once in pemsyn and printed for the other tools.
pub fn process_view(t: &Tech, sizing: &Sizing) -> Result<String> {
    // Every height has the same half-row, so the same finger limits.
    let slice = Slice::new(t, HEIGHTS[0]);
    let fingers = place::finger_max(&slice);
    let corners: serde_json::Map<String, Value> = CORNERS
        .iter()
        .map(|c| {
            (c.name.to_string(), json!({"models": c.models, "temp_c": c.temp_c, "vdd": c.vdd, "liberty": c.liberty}))
        })
        .collect();
    let mut layers = serde_json::Map::new();
    for (name, l) in [
        ("Activ", t.activ),
        ("GatPoly", t.gatpoly),
        ("Cont", t.cont),
        ("pSD", t.psd),
        ("NWell", t.nwell),
        ("SalBlock", t.salblock),
        ("EXTBlock", t.extblock),
        ("PolyRes", t.polyres),
    ] {
        layers.insert(name.into(), json!(l));
    }
    for n in 1..=METALS {
        let m = t.metal(n);
        layers.insert(m.name.clone(), json!(m.drw));
        layers.insert(format!("{}.pin", m.name), json!(m.pin));
        layers.insert(format!("{}.text", m.name), json!(m.text));
        if n < METALS {
            layers.insert(t.via(n).name.clone(), json!(t.via(n).drw));
        }
    }
    let rules: serde_json::Map<String, Value> = t.rules.iter().map(|(k, v)| (k.clone(), json!(v))).collect();
    let view = json!({
        "corners": corners,
        "check_corners": CHECK_CORNERS,
        "liberty_corners": liberty_corners(),
        "summary_corners": summary_corners(),
        "supplies": SUPPLIES,
        "bias_nets": BIAS_NETS,
        "grid_nm": t.grid,
        "finger_min_nm": place::finger_min(t),
        "finger_max_nm": fingers.iter().flatten().copied().max().expect("four classes"),
        "finger_max_by_class_nm": {
            "nmos_source_vss": fingers[0][0],
            "nmos_source_bus": fingers[0][1],
            "pmos_source_vdd": fingers[1][0],
            "pmos_source_bus": fingers[1][1],
        },
        "layers": layers,
        "deck_layers": t.deck_layers,
        "rules": rules,
        "slice": {
            "col_pitch_nm": slice.col_pitch,
            "row_pitch_nm": slice.row_pitch,
            "site_columns": SITE_COLUMNS,
            "half_height_nm": slice.half_height,
            "rail_width_nm": slice.rail_width,
        },
        "heights": HEIGHTS.iter().map(|&h| {
            let s = Slice::new(t, h);
            json!({
                "half_rows": h.half_rows,
                "suffix": h.suffix,
                "site": h.site(),
                "height_nm": s.height,
                "nwells_nm": s.nwells(t),
            })
        }).collect::<Vec<_>>(),
        "vdd": sizing.header("vdd")?,
        "swing_v": sizing.header("swing_v")?,
        "itail_x1_ua": sizing.header("itail_x1_ua")?,
        "drives": sizing.drives()?,
    });
    Ok(serde_json::to_string_pretty(&view).expect("JSON of plain values"))
}

/// Write all files or none: each goes to a temporary name beside its target,
/// and only when every one is written are they renamed into place.
pub fn write_all(files: &[(PathBuf, Vec<u8>)]) -> Result<()> {
    let mut temps: Vec<(PathBuf, &Path)> = Vec::new();
    let result = (|| {
        for (path, bytes) in files {
            if let Some(dir) = path.parent() {
                std::fs::create_dir_all(dir)
                    .map_err(|e| Error(format!("{}: cannot create folder: {e}", dir.display())))?;
            }
            let mut tmp = path.clone().into_os_string();
            tmp.push(format!(".tmp{}", std::process::id()));
            let tmp = PathBuf::from(tmp);
            std::fs::write(&tmp, bytes).map_err(|e| Error(format!("{}: cannot write: {e}", tmp.display())))?;
            temps.push((tmp, path));
        }
        for (tmp, path) in &temps {
            std::fs::rename(tmp, path).map_err(|e| Error(format!("{}: cannot write: {e}", path.display())))?;
        }
        Ok(())
    })();
    if result.is_err() {
        for (tmp, _) in &temps {
            let _ = std::fs::remove_file(tmp);
        }
    }
    result
}
