//! The MOS generator: one sg13_lv_nmos or sg13_lv_pmos with `nf` fingers,
//! drawn in the kit's layers so that the kit's LVS extracts it.
//!
//! Fingers stand vertically (GatPoly across the band) in one Activ strip.
//! Every source/drain column carries a column of contacts and a Metal1
//! strap. Source straps run to the band's rail (a source on the rail's net)
//! or to a source bus between the rail and the Activ; drain straps run to a
//! drain bus beyond the Activ, which lies over the GatPoly bar that joins the
//! gates: the gate contact sits at the bar's left end under its own Metal1
//! pad, on the same line as the drain bus, so one line serves both. The
//! router reaches each terminal with a Via1 on a column of its bus or pad.
//!
//! A device is drawn in its band's frame (rail at y = 0, growing into the
//! half-row) and placed through [`BandFrame`], mirrored where the band grows
//! down.

use crate::geom::{Layout, Lyr, Rect};
use crate::rules::{Nm, Tech};
use crate::sizing::Size;
use crate::slice::{Band, BandFrame, BandPlan};

/// Where the router may reach a terminal: Via1 landings at (column, y), on
/// the router's node at (column, row), the track nearest y.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Access {
    pub net: String,
    pub row: usize,
    pub y: Nm,
    pub cols: Vec<usize>,
}

#[derive(Clone, Debug)]
pub struct Placed {
    pub name: String,
    pub layout: Layout,
    pub access: Vec<Access>,
    pub band: Band,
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
    pub band: Band,
    pub plan: &'a BandPlan,
    pub frame: BandFrame,
    /// The source is the band's rail net: its straps run to the rail.
    pub source_on_rail: bool,
    /// Metal1 space between the gate pad and the drain bus beside it: the
    /// Metal1 space, or more where gate and drain must keep apart (the
    /// rails of a storage node in a latch's hold pair).
    pub gate_drain_space: Nm,
    /// The other side of a pair (same size and source), drawn in the same
    /// Activ to the right, sharing the source column between them, with
    /// its gate contact at the right end.
    pub partner: Option<Partner<'a>>,
}

#[derive(Clone, Copy)]
pub struct Partner<'a> {
    pub name: &'a str,
    pub gate: &'a str,
    pub drain: &'a str,
}

/// Bus extent along a track, grown to hold at least one Via1 landing on a
/// column and to meet the Metal1 minimum area, within `min_x0..max_x1`.
/// Returns the bus and the columns (none if no column fits within).
fn bus_with_access(t: &Tech, x0: Nm, x1: Nm, col_pitch: Nm, min_x0: Nm, max_x1: Nm) -> (Nm, Nm, Vec<usize>) {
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
        // Stretch towards the nearest column the bus may reach.
        let mid = (x0 + x1) / 2;
        let near = ((mid + col_pitch / 2).div_euclid(col_pitch)).max(1);
        let ok = |c: Nm| c * col_pitch - pad / 2 >= min_x0 && c * col_pitch + pad / 2 <= max_x1;
        if let Some(c) = (0..4).flat_map(|d| [near + d, near - d]).find(|&c| c >= 1 && ok(c)) {
            let xc = c * col_pitch;
            x0 = x0.min(xc - pad / 2);
            x1 = x1.max(xc + pad / 2);
        }
    }
    if x1 - x0 < min_len {
        // Half to each side, as far as the limits leave room.
        let half = t.snap((min_len - (x1 - x0) + 1) / 2);
        let (room_l, room_r) = (x0.saturating_sub(min_x0).max(0), max_x1.saturating_sub(x1).max(0));
        let left = half.min(room_l).max(2 * half - room_r);
        x0 -= left;
        x1 += 2 * half - left;
    }
    (x0, x1, fits(x0, x1))
}

pub fn mos(t: &Tech, row_pitch: Nm, col_pitch: Nm, a: &MosArgs) -> Placed {
    let Size { wf, nf, l } = a.size;
    let cw = t.cnt_width;
    let bus = t.wire_width(1);
    // --- vertical plan, in the band's frame.
    let act_bot = if a.source_on_rail { a.plan.act_rail } else { a.plan.act_bus };
    let act_top = act_bot + wf;
    let y_g = a.plan.gate_drain;
    let poly_pad = cw + 2 * t.cnt_gat_enc;

    // --- horizontal plan, in cell coordinates. The first drain strap keeps
    // the Metal1 space from the gate pad; the source strap left of it ends
    // below the pad.
    let x_g = a.gate_col as Nm * col_pitch;
    let v1pad = t.via_pad_len(1);
    let gate_m1_len = t
        .snap(((t.metal(1).min_area + bus as i128 - 1) / bus as i128) as Nm)
        .max(v1pad)
        .max(cw + 2 * t.m1_cnt_endcap);
    let gate_m1 = Rect::new(x_g - v1pad / 2, y_g - bus / 2, x_g - v1pad / 2 + gate_m1_len, y_g + bus / 2);
    let gp = t.contacted_gate_pitch(l);
    let act_left = gate_m1.x1 + a.gate_drain_space - t.cnt_act_enc - gp;
    let col_x = |i: u32| act_left + t.cnt_act_enc + cw / 2 + i as Nm * gp;
    // With a partner: its fingers follow in the same Activ, the source
    // column between them shared, and its gate contact on the first column
    // right of its last drain strap that keeps the pad clear of it.
    let fingers = if a.partner.is_some() { 2 * nf } else { nf };
    let act_right = col_x(fingers) + cw / 2 + t.cnt_act_enc;
    let partner_gate = a.partner.map(|_| {
        let last_drain = col_x(fingers - 1) + cw / 2;
        let want = last_drain + a.gate_drain_space + gate_m1_len - v1pad / 2;
        (want + col_pitch - 1).div_euclid(col_pitch)
    });

    let mut lay = Layout::default();
    let activ = Rect::new(act_left, act_bot, act_right, act_top);
    lay.add(Lyr::Activ, activ, None);
    if a.pmos {
        lay.add(Lyr::PSdNeed, activ.grow(t.psd_enc_pact_nwell, t.psd_enc_pgate), None);
    } else {
        lay.add(Lyr::NDiff, activ, None);
    }
    let gate_of = |i: u32| if i < nf { a.gate } else { a.partner.map_or(a.gate, |p| p.gate) };
    let drain_of = |i: u32| if i < nf { a.drain } else { a.partner.map_or(a.drain, |p| p.drain) };
    // Gates and the poly bar that joins them to the contact on the left
    // (the partner's to its contact on the right).
    let gx = |i: u32| col_x(i) + cw / 2 + t.cnt_act_space_gat;
    for i in 0..fingers {
        let g = gx(i);
        lay.add(Lyr::GatPoly, Rect::new(g, act_bot - t.gat_endcap, g + l, y_g + poly_pad / 2), Some(gate_of(i)));
        if !a.pmos {
            lay.add(Lyr::NGate, Rect::new(g, act_bot, g + l, act_top), None);
        }
    }
    let bar = |x0: Nm, x1: Nm| Rect::new(x0, y_g - poly_pad / 2, x1, y_g + poly_pad / 2);
    lay.add(Lyr::GatPoly, bar(x_g - poly_pad / 2, gx(nf - 1) + l), Some(a.gate));
    lay.add(Lyr::Cont, Rect::centered(x_g, y_g, cw, cw), Some(a.gate));
    lay.add(Lyr::Metal(1), gate_m1, Some(a.gate));
    let mut partner_pad = None;
    if let (Some(p), Some(c)) = (a.partner, partner_gate) {
        let xb = c * col_pitch;
        let pad = Rect::new(xb + v1pad / 2 - gate_m1_len, y_g - bus / 2, xb + v1pad / 2, y_g + bus / 2);
        lay.add(Lyr::GatPoly, bar(gx(nf), xb + poly_pad / 2), Some(p.gate));
        lay.add(Lyr::Cont, Rect::centered(xb, y_g, cw, cw), Some(p.gate));
        lay.add(Lyr::Metal(1), pad, Some(p.gate));
        partner_pad = Some(pad);
    }

    // Source/drain columns: contacts and straps.
    let span = wf - 2 * t.cnt_act_enc;
    let n_cnt = ((span + t.cnt_space) / (cw + t.cnt_space)).max(1);
    let used = n_cnt * cw + (n_cnt - 1) * t.cnt_space;
    let first_cnt = act_bot + t.cnt_act_enc + ((span - used) / 2 / t.grid) * t.grid;
    let top_cnt = first_cnt + (n_cnt - 1) * (cw + t.cnt_space) + cw;
    let source_end = if a.source_on_rail { 0 } else { a.plan.source_bus - bus / 2 };
    let (mut s_cols, mut d_cols, mut e_cols) = (Vec::new(), Vec::new(), Vec::new());
    for i in 0..=fingers {
        let x = col_x(i);
        let is_source = i % 2 == 0;
        let net = if is_source { a.source } else { drain_of(i) };
        for k in 0..n_cnt {
            let y = first_cnt + k * (cw + t.cnt_space);
            lay.add(Lyr::Cont, Rect::new(x - cw / 2, y, x + cw / 2, y + cw), Some(net));
        }
        let strap = if is_source {
            s_cols.push(x);
            Rect::new(x - cw / 2, source_end, x + cw / 2, top_cnt + t.m1_cnt_endcap)
        } else {
            if a.partner.is_none() || i < nf { d_cols.push(x) } else { e_cols.push(x) }
            Rect::new(x - cw / 2, first_cnt - t.m1_cnt_endcap, x + cw / 2, y_g + bus / 2)
        };
        lay.add(Lyr::Metal(1), strap, Some(net));
    }
    let place = |y: Nm| a.frame.y(y);
    let row_of = |y: Nm| ((place(y) + row_pitch / 2).div_euclid(row_pitch)) as usize;
    let mut access = Vec::new();
    // The first drain bus ends clear of the partner's; the partner's clear of its pad.
    let d_max = e_cols.first().map_or(Nm::MAX, |&x| x - cw / 2 - a.gate_drain_space);
    let mut buses = vec![(&d_cols, y_g, a.drain, gate_m1.x1 + a.gate_drain_space, d_max)];
    if let (Some(p), Some(pad)) = (a.partner, partner_pad) {
        let e_min = d_cols.last().map_or(Nm::MIN, |&x| x + cw / 2 + a.gate_drain_space);
        buses.push((&e_cols, y_g, p.drain, e_min, pad.x0 - a.gate_drain_space));
    }
    if !a.source_on_rail {
        buses.push((&s_cols, a.plan.source_bus, a.source, Nm::MIN, Nm::MAX));
    }
    for (cols, y, net, min_x0, max_x1) in buses {
        let (x0, x1, acc) = bus_with_access(t, cols[0] - cw / 2, cols[cols.len() - 1] + cw / 2, col_pitch, min_x0, max_x1);
        lay.add(Lyr::Metal(1), Rect::new(x0, y - bus / 2, x1, y + bus / 2), Some(net));
        access.push(Access { net: net.to_string(), row: row_of(y), y: place(y), cols: acc });
    }
    access.push(Access { net: a.gate.to_string(), row: row_of(y_g), y: place(y_g), cols: vec![a.gate_col] });
    if let (Some(p), Some(c)) = (a.partner, partner_gate) {
        access.push(Access { net: p.gate.to_string(), row: row_of(y_g), y: place(y_g), cols: vec![c as usize] });
    }

    for s in &mut lay.shapes {
        s.rect = a.frame.rect(s.rect);
    }
    let name = a.partner.map_or(a.name.to_string(), |p| format!("{}+{}", a.name, p.name));
    Placed { name, layout: lay, access, band: a.band }
}

/// One rppd poly resistor of a group: body width and length, and its nets.
pub struct ResArgs<'a> {
    pub name: &'a str,
    pub width: Nm,
    pub length: Nm,
    pub plus: &'a str,
    pub minus: &'a str,
}

/// A lane of the resistor region: the centre line of a resistor body (cell
/// coordinates), the track its terminals are reached on, and its band.
#[derive(Clone, Copy, Debug)]
pub struct Lane {
    pub y: Nm,
    pub row: usize,
    pub band: Band,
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
/// EXTBlock, as the kit's rppd. Each head's contact carries a Metal1 bus
/// along the body's centre line, where the router lands.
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
        for (xc, net) in [(x0 - head, r.plus), (x0 + l + head, r.minus)] {
            lay.add(Lyr::Cont, Rect::centered(xc, y, cw, cw), Some(net));
            let e = t.m1_cnt_endcap;
            let (b0, b1, cols) = bus_with_access(t, xc - cw / 2 - e, xc + cw / 2 + e, col_pitch, Nm::MIN, Nm::MAX);
            lay.add(Lyr::Metal(1), Rect::new(b0, y - bus / 2, b1, y + bus / 2), Some(net));
            access.push(Access { net: net.to_string(), row: lane.row, y, cols });
        }
    }
    let name = res.iter().map(|r| r.name).collect::<Vec<_>>().join("+");
    Placed { name, layout: lay, access, band: lanes[0].band }
}
