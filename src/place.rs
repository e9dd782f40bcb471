//! Placement on the symbolic grid: NMOS devices (tail, then the pairs level
//! by level) left to right in the NMOS row, PMOS loads in the PMOS row. Each
//! device slides right one column at a time until the kit's spacing rules
//! hold against the guard ring and the devices already placed; the cell is
//! then as narrow as the rows and the pins allow, in whole columns.

use crate::description::{Description, MosKind, VDD, VSS};
use crate::device::{self, Growth, MosArgs, Placed};
use crate::geom::{Layout, Lyr, Shape, SpacingRules};
use crate::rules::{Error, Nm, Result, Tech};
use crate::sizing::Sizing;
use crate::slice::{NMOS_SOURCE_ROW, NMOS_TOP_ROW, PMOS_SOURCE_ROW, SITE_COLUMNS, SLICE_ROWS, Slice};

#[derive(Clone, Debug)]
pub struct Placement {
    /// Cell width in columns; the cell spans x = 0 .. cols * col_pitch.
    pub cols: usize,
    pub devices: Vec<Placed>,
}

/// Columns a cell needs for its signal pins: each P/N pair on adjacent
/// columns, one free column between pairs, and the two edge columns, which
/// belong to the guard ring.
pub fn pin_columns(npins: usize) -> Vec<usize> {
    let pairs = npins / 2;
    (0..pairs).flat_map(|k| [1 + 3 * k, 2 + 3 * k]).collect()
}

/// Far to the right of any device: used to test a device against the
/// slice's horizontal strips alone.
const FAR_COLUMNS: usize = 4096;

pub fn place(t: &Tech, slice: &Slice, desc: &Description, sizing: &Sizing) -> Result<Placement> {
    let rules = SpacingRules::from_tech(t);
    let open_frame = slice.frame(t, (2 * FAR_COLUMNS) as Nm * slice.col_pitch);
    let mut placed: Vec<Placed> = Vec::new();
    for kind in [MosKind::Nmos, MosKind::Pmos] {
        let mut col = 1;
        let mut row_shapes: Vec<Shape> = Vec::new();
        for spec in desc.devices.iter().filter(|d| d.kind == kind) {
            let size = sizing.size(&desc.sizes, desc.drive, spec.role, t.grid)?;
            let pmos = kind == MosKind::Pmos;
            let rail = match spec.source.as_str() {
                VSS if !pmos => Some(0),
                VDD if pmos => Some(SLICE_ROWS),
                _ => None,
            };
            let make = |gate_col: usize| {
                device::mos(
                    t,
                    slice.row_pitch,
                    slice.col_pitch,
                    &MosArgs {
                        name: &spec.name,
                        pmos,
                        size,
                        drain: &spec.drain,
                        gate: &spec.gate,
                        source: &spec.source,
                        gate_col,
                        source_row: if pmos { PMOS_SOURCE_ROW } else { NMOS_SOURCE_ROW },
                        growth: if pmos { Growth::Down } else { Growth::Up },
                        source_rail: rail,
                    },
                )
            };
            let alone = make(FAR_COLUMNS);
            let too_tall = !pmos && alone.far_row > NMOS_TOP_ROW;
            if too_tall || rules.conflict(&alone.layout.shapes, &open_frame.shapes) {
                return Err(Error(format!(
                    "{}:{}: device {} ({} fingers of {} nm) does not fit the {}-track slice",
                    desc.path.display(),
                    spec.line,
                    spec.name,
                    size.nf,
                    size.wf,
                    SLICE_ROWS
                )));
            }
            let dev = loop {
                let d = make(col);
                if !rules.conflict(&d.layout.shapes, &open_frame.shapes)
                    && !rules.conflict(&d.layout.shapes, &row_shapes)
                {
                    break d;
                }
                col += 1;
            };
            col += 1;
            row_shapes.extend(dev.layout.shapes.iter().cloned());
            placed.push(dev);
        }
    }
    // Narrowest width whose right-hand ring strip clears every device and
    // that holds the pins.
    let all: Vec<Shape> = placed.iter().flat_map(|d| d.layout.shapes.iter().cloned()).collect();
    let min_cols = pin_columns(desc.pins.len()).last().map_or(2, |c| c + 2);
    let right = all.iter().map(|s| s.rect.x1).max().unwrap_or(0);
    let mut cols = ((right / slice.col_pitch) as usize).max(min_cols);
    cols = cols.next_multiple_of(SITE_COLUMNS);
    while rules.conflict(&all, &slice.frame(t, cols as Nm * slice.col_pitch).shapes) {
        cols += SITE_COLUMNS;
    }
    Ok(Placement { cols, devices: placed })
}

impl Placement {
    /// Device shapes merged into one layout, with the pSD that the PMOS row
    /// needs drawn as one rectangle over the whole row.
    pub fn layout(&self) -> Layout {
        let mut l = Layout::default();
        for d in &self.devices {
            l.extend(d.layout.clone());
        }
        if let Some(r) = l.bbox(Lyr::PSdNeed) {
            l.add(Lyr::PSd, r, None);
        }
        l
    }
}
