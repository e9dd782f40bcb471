//! The MOS generator: one sg13_lv_nmos or sg13_lv_pmos with `nf` fingers,
//! drawn in the kit's layers so that the kit's LVS extracts it.
//!
//! Fingers stand vertically (GatPoly up and down) in one Activ strip. Every
//! source/drain column carries a column of contacts and a Metal1 strap; the
//! source straps run to a Metal1 source bus on one track, the drain straps
//! to a drain bus on another, and the gates join in a GatPoly bar with one
//! contact at the left, under a Metal1 gate pad on a third track. The router
//! reaches each terminal with a Via1 at a track crossing of its bus or pad.
//!
//! An NMOS grows upward from its source track, a PMOS downward: the drawing
//! is made once and mirrored.

use crate::geom::{Layout, Lyr, Rect};
use crate::rules::{Nm, Tech};
use crate::sizing::Size;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Growth {
    /// NMOS: drain and gate tracks above the source track.
    Up,
    /// PMOS: drain and gate tracks below the source track.
    Down,
}

/// Where the router may reach a terminal: Via1 landings at (column, row).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Access {
    pub net: String,
    pub row: usize,
    pub cols: Vec<usize>,
}

#[derive(Clone, Debug)]
pub struct Placed {
    pub name: String,
    pub layout: Layout,
    pub access: Vec<Access>,
    /// Highest (Up) or lowest (Down) track the device uses.
    pub far_row: usize,
}

pub struct MosArgs<'a> {
    pub name: &'a str,
    pub pmos: bool,
    pub size: Size,
    pub drain: &'a str,
    pub gate: &'a str,
    pub source: &'a str,
    /// Column of the gate contact.
    pub gate_col: usize,
    pub source_row: usize,
    pub growth: Growth,
    /// Row of the rail the source straps run to, for a source on a supply.
    pub source_rail: Option<usize>,
}

/// Bus extent along a track, grown to hold at least one Via1 landing on a
/// column and to meet the Metal1 minimum area. Returns the bus and the columns.
fn bus_with_access(t: &Tech, x0: Nm, x1: Nm, col_pitch: Nm) -> (Nm, Nm, Vec<usize>) {
    let pad = t.via_pad_len(1);
    let w = t.wire_width(1);
    let min_len = t.snap(((t.metal(1).min_area + w as i128 - 1) / w as i128) as Nm);
    let (mut x0, mut x1) = (x0, x1);
    let fits = |x0: Nm, x1: Nm| -> Vec<usize> {
        let first = (x0 + pad / 2 + col_pitch - 1).div_euclid(col_pitch);
        let last = (x1 - pad / 2).div_euclid(col_pitch);
        (first..=last).filter(|&c| c > 0).map(|c| c as usize).collect()
    };
    if fits(x0, x1).is_empty() {
        // Stretch towards the nearest column.
        let mid = (x0 + x1) / 2;
        let c = ((mid + col_pitch / 2).div_euclid(col_pitch)).max(1);
        let xc = c * col_pitch;
        x0 = x0.min(xc - pad / 2);
        x1 = x1.max(xc + pad / 2);
    }
    if x1 - x0 < min_len {
        let grow = t.snap((min_len - (x1 - x0) + 1) / 2);
        x0 -= grow;
        x1 += grow;
    }
    (x0, x1, fits(x0, x1))
}

pub fn mos(t: &Tech, row_pitch: Nm, col_pitch: Nm, a: &MosArgs) -> Placed {
    let Size { wf, nf, l } = a.size;
    let cw = t.cnt_width;
    let bus = t.wire_width(1);
    let m1s = t.metal(1).min_space;
    // --- vertical plan, in a frame with the source track at y = 0, growing up.
    let strap_drop = t.cnt_act_enc - t.m1_cnt_endcap;
    let act_bot = t.snap(bus / 2 + m1s - strap_drop);
    let act_top = act_bot + wf;
    let poly_pad = cw + 2 * t.cnt_gat_enc;
    let gate_clear = (poly_pad / 2 + t.gat_space_act).max(cw / 2 + t.cnt_gat_space_act);
    let gate_rows = (act_top + gate_clear + row_pitch - 1) / row_pitch;
    let y_g = gate_rows * row_pitch;
    let drain_rows = gate_rows + 1;
    let y_d = drain_rows * row_pitch;

    // --- horizontal plan, in cell coordinates.
    let x_g = a.gate_col as Nm * col_pitch;
    let v1pad = t.via_pad_len(1);
    let gate_m1_len = t
        .snap(((t.metal(1).min_area + bus as i128 - 1) / bus as i128) as Nm)
        .max(v1pad)
        .max(cw + 2 * t.m1_cnt_endcap);
    let gate_m1 = Rect::new(x_g - v1pad / 2, y_g - bus / 2, x_g - v1pad / 2 + gate_m1_len, y_g + bus / 2);
    let act_left = t.snap(gate_m1.x1 + m1s - t.cnt_act_enc);
    let gp = t.contacted_gate_pitch(l);
    let col_x = |i: u32| act_left + t.cnt_act_enc + cw / 2 + i as Nm * gp;
    let act_right = col_x(nf) + cw / 2 + t.cnt_act_enc;

    let mut lay = Layout::default();
    let activ = Rect::new(act_left, act_bot, act_right, act_top);
    lay.add(Lyr::Activ, activ, None);
    if a.pmos {
        lay.add(Lyr::PSdNeed, activ.grow(t.psd_enc_pact_nwell, t.psd_enc_pgate), None);
    } else {
        lay.add(Lyr::NDiff, activ, None);
    }
    // Gates and the poly bar that joins them to the contact on the left.
    let mut last_gate_right = x_g;
    for i in 0..nf {
        let gx = col_x(i) + cw / 2 + t.cnt_act_space_gat;
        lay.add(Lyr::GatPoly, Rect::new(gx, act_bot - t.gat_endcap, gx + l, y_g + poly_pad / 2), Some(a.gate));
        if !a.pmos {
            lay.add(Lyr::NGate, Rect::new(gx, act_bot, gx + l, act_top), None);
        }
        last_gate_right = gx + l;
    }
    lay.add(
        Lyr::GatPoly,
        Rect::new(x_g - poly_pad / 2, y_g - poly_pad / 2, last_gate_right, y_g + poly_pad / 2),
        Some(a.gate),
    );
    lay.add(Lyr::Cont, Rect::centered(x_g, y_g, cw, cw), Some(a.gate));
    lay.add(Lyr::Metal(1), gate_m1, Some(a.gate));

    // Source/drain columns: contacts and straps.
    let span = wf - 2 * t.cnt_act_enc;
    let n_cnt = ((span + t.cnt_space) / (cw + t.cnt_space)).max(1);
    let used = n_cnt * cw + (n_cnt - 1) * t.cnt_space;
    let first_cnt = act_bot + t.cnt_act_enc + ((span - used) / 2 / t.grid) * t.grid;
    let rail_y = a.source_rail.map(|r| (r as Nm - a.source_row as Nm).abs() * -row_pitch);
    let (mut s_cols, mut d_cols) = (Vec::new(), Vec::new());
    for i in 0..=nf {
        let x = col_x(i);
        let is_source = i % 2 == 0;
        let net = if is_source { a.source } else { a.drain };
        for k in 0..n_cnt {
            let y = first_cnt + k * (cw + t.cnt_space);
            lay.add(Lyr::Cont, Rect::new(x - cw / 2, y, x + cw / 2, y + cw), Some(net));
        }
        let top_cnt = first_cnt + (n_cnt - 1) * (cw + t.cnt_space) + cw;
        let strap = if is_source {
            s_cols.push(x);
            Rect::new(x - cw / 2, rail_y.unwrap_or(0).min(-bus / 2), x + cw / 2, top_cnt + t.m1_cnt_endcap)
        } else {
            d_cols.push(x);
            Rect::new(x - cw / 2, first_cnt - t.m1_cnt_endcap, x + cw / 2, y_d + bus / 2)
        };
        lay.add(Lyr::Metal(1), strap, Some(net));
    }
    let mut access = Vec::new();
    let row_of = |k: Nm| -> usize {
        match a.growth {
            Growth::Up => a.source_row + k as usize,
            Growth::Down => a.source_row - k as usize,
        }
    };
    for (cols, y, net, k) in [(&s_cols, 0, a.source, 0), (&d_cols, y_d, a.drain, drain_rows)] {
        let (x0, x1, acc) = bus_with_access(t, cols[0] - cw / 2, cols[cols.len() - 1] + cw / 2, col_pitch);
        lay.add(Lyr::Metal(1), Rect::new(x0, y - bus / 2, x1, y + bus / 2), Some(net));
        if !(k == 0 && a.source_rail.is_some()) {
            access.push(Access { net: net.to_string(), row: row_of(k), cols: acc });
        }
    }
    access.push(Access { net: a.gate.to_string(), row: row_of(gate_rows), cols: vec![a.gate_col] });

    // Place in the cell: shift to the source track, mirrored for Down.
    let y_s = a.source_row as Nm * row_pitch;
    for s in &mut lay.shapes {
        s.rect = match a.growth {
            Growth::Up => s.rect.shift(0, y_s),
            Growth::Down => s.rect.flip_y(0).shift(0, y_s),
        };
    }
    Placed { name: a.name.to_string(), layout: lay, access, far_row: row_of(drain_rows) }
}

/// One rppd poly resistor of a group: body width and length, and its nets.
pub struct ResArgs<'a> {
    pub name: &'a str,
    pub width: Nm,
    pub length: Nm,
    pub plus: &'a str,
    pub minus: &'a str,
}

/// A lane of the resistor region: the centre line of a resistor body and the
/// track its terminals are reached on.
#[derive(Clone, Copy, Debug)]
pub struct Lane {
    pub y: Nm,
    pub row: usize,
}

/// Distance from the end of a resistor body to its contact's centre: the
/// SalBlock-to-contact rule and half a contact.
fn rppd_head(t: &Tech) -> Nm {
    t.rppd_sal_to_cnt + t.cnt_width / 2
}

/// Half the extent of a resistor beyond its body, along the body.
pub fn rppd_end(t: &Tech) -> Nm {
    rppd_head(t) + t.cnt_width / 2 + t.cnt_gat_enc + t.rppd_ext_enc.max(t.rppd_psd_enc)
}

/// Half the height of a resistor across its body (the widest of SalBlock,
/// EXTBlock and pSD around the body).
pub fn rppd_half_height(t: &Tech, width: Nm) -> Nm {
    width / 2 + t.sal_ext.max(t.rppd_ext_enc).max(t.rppd_psd_enc)
}

/// Resistors stacked one per lane, bodies starting `rppd_end` right of the
/// column `col`. Each is a straight GatPoly strip: the body under SalBlock
/// and the PolyRes marker, a contact head at each end, all inside pSD and
/// EXTBlock, as the kit's rppd. Each head's contact rises (or falls) in
/// Metal1 to a bus on the lane's track, where the router lands.
pub fn rppd_group(t: &Tech, col_pitch: Nm, col: usize, lanes: &[Lane], res: &[ResArgs]) -> Placed {
    let mut lay = Layout::default();
    let mut access = Vec::new();
    let x0 = col as Nm * col_pitch + rppd_end(t);
    let cw = t.cnt_width;
    let bus = t.wire_width(1);
    for (r, lane) in res.iter().zip(lanes) {
        let (w, l, y) = (r.width, r.length, lane.y);
        let head = rppd_head(t);
        let poly_end = head + cw / 2 + t.cnt_gat_enc;
        lay.add(Lyr::GatPoly, Rect::new(x0 - poly_end, y - w / 2, x0 + l + poly_end, y + w / 2), None);
        lay.add(Lyr::PolyRes, Rect::new(x0, y - w / 2, x0 + l, y + w / 2), None);
        lay.add(Lyr::SalBlock, Rect::new(x0, y - w / 2 - t.sal_ext, x0 + l, y + w / 2 + t.sal_ext), None);
        let ext = Rect::new(x0 - poly_end, y - w / 2, x0 + l + poly_end, y + w / 2);
        lay.add(Lyr::ExtBlock, ext.grow(t.rppd_ext_enc, t.rppd_ext_enc.max(t.sal_ext)), None);
        lay.add(Lyr::PSd, ext.grow(t.rppd_psd_enc, t.rppd_psd_enc), None);
        let y_row = lane.row as Nm * (t.track_pitch[0]);
        for (xc, net) in [(x0 - head, r.plus), (x0 + l + head, r.minus)] {
            lay.add(Lyr::Cont, Rect::centered(xc, y, cw, cw), Some(net));
            let (lo, hi) = (y.min(y_row), y.max(y_row));
            let riser = Rect::new(xc - cw / 2, lo - cw / 2 - t.m1_cnt_endcap, xc + cw / 2, hi + cw / 2 + t.m1_cnt_endcap);
            lay.add(Lyr::Metal(1), riser, Some(net));
            let (b0, b1, cols) = bus_with_access(t, xc - cw / 2, xc + cw / 2, col_pitch);
            lay.add(Lyr::Metal(1), Rect::new(b0, y_row - bus / 2, b1, y_row + bus / 2), Some(net));
            access.push(Access { net: net.to_string(), row: lane.row, cols });
        }
    }
    let name = res.iter().map(|r| r.name).collect::<Vec<_>>().join("+");
    Placed { name, layout: lay, access, far_row: lanes.iter().map(|l| l.row).max().unwrap_or(0) }
}
