//! The MCML slice: the one cell height every pemsyn cell shares, its rails,
//! guard strips, bands, bias tracks and pin rows. `docs/slice.md` explains
//! the choices; every distance here is derived from the rule table and the
//! kit's row (`Tech::kit_row_height`, `Tech::kit_rail_width`).
//!
//! A slice is a number of half-rows ([`Height`]), each exactly one kit row: a VSS edge
//! (the kit's Metal1 rail centred on it, a P+ strip under it), an NMOS band,
//! a P+ guard strip, the NWell with a PMOS band, and a VDD edge (rail, N+
//! strip). Odd half-rows are mirrored, so neighbouring half-rows share their
//! rail: two half-rows give VSS at both cell edges and VDD through the
//! middle, the PMOS of both halves in one NWell around it; one gives a
//! cell one kit row high, VSS at the bottom and VDD on top. Rows are
//! Metal1/Metal3 tracks of the kit's technology LEF (pitch 0.42 um),
//! columns Metal2 tracks (0.48 um, the kit's CoreSite width).

use crate::geom::{Layout, Lyr, Rect};
use crate::rules::{Nm, Tech};

/// One slice height of the library: its half-rows (kit rows) and the
/// suffix its cells' names and its LEF site carry.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Height {
    pub half_rows: usize,
    pub suffix: &'static str,
}

/// The heights every cell is generated at, from the same description
/// (docs/slice.md): two kit rows (7.56 um, the two NMOS bands balanced; the
/// names without suffix) and one kit row (3.78 um, `_r1`: a cell that sits
/// in any kit row, at the cost of length).
pub const HEIGHTS: [Height; 2] = [Height { half_rows: 2, suffix: "" }, Height { half_rows: 1, suffix: "_r1" }];

impl Height {
    /// The cell of the schematic (and CDL subcircuit) `schematic` at this height.
    pub fn cell_name(&self, schematic: &str) -> String {
        format!("{schematic}{}", self.suffix)
    }

    /// Name of this height's placement site in LEF.
    pub fn site(&self) -> String {
        format!("pemsyn_mcml{}", self.suffix)
    }

    /// The height of `half_rows` half-rows, if the library has it.
    pub fn of(half_rows: usize) -> Option<Height> {
        HEIGHTS.into_iter().find(|h| h.half_rows == half_rows)
    }
}
/// Site width in columns: the narrowest cell between two neighbours whose
/// NWell reaches past their sides, as the kit's cells' does by NW.e (their
/// N+ strip's enclosure; 0.24 to 0.30 um), that leaves no notch narrower
/// than NW.b (0.62 um) under our NWell, which starts higher than the kit's:
/// 3 x 0.48 - 2 x 0.30 = 0.84 um; two columns left 0.36 to 0.48 um. It
/// also holds the minimum area of the layers every cell carries across its
/// width (a bias track, M3.d; a rail strip's pSD, pSD.k).
pub const SITE_COLUMNS: usize = 3;
/// Minimum distance between the routed metal of a latch's complementary
/// storage rails, in Metal3 track pitches: one pitch (0.42 um) is more than
/// the gap between wires on neighbouring tracks, so the two rails never run
/// side by side on neighbouring tracks and never cross. See docs/slice.md.
pub const STORAGE_SEPARATION_TRACKS: Nm = 1;
/// Metal layer of the bias tracks.
pub const BIAS_METAL: u8 = 3;
/// Metal layer of the signal pins.
pub const PIN_METAL: u8 = 2;

/// Where a device stands: the NMOS or the PMOS band of a half-row.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Band {
    pub half: usize,
    pub pmos: bool,
}

/// A band's frame in the cell: its rail edge and the direction into the
/// half-row. Devices are drawn with the rail at y = 0, growing up, then
/// placed through it.
#[derive(Clone, Copy, Debug)]
pub struct BandFrame {
    pub origin: Nm,
    pub up: bool,
}

impl BandFrame {
    pub fn y(&self, local: Nm) -> Nm {
        if self.up { self.origin + local } else { self.origin - local }
    }
    pub fn rect(&self, r: Rect) -> Rect {
        if self.up { r.shift(0, self.origin) } else { r.flip_y(0).shift(0, self.origin) }
    }
}

/// Vertical plan of a band, in the band's frame (distance from its rail
/// edge: VSS for NMOS, VDD for PMOS).
#[derive(Clone, Copy, Debug)]
pub struct BandPlan {
    /// Activ edge nearest the rail, for a device whose source straps run to
    /// the rail.
    pub act_rail: Nm,
    /// Source bus of a device whose source is not the rail's net.
    pub source_bus: Nm,
    /// Activ edge nearest the rail, for such a device.
    pub act_bus: Nm,
    /// Farthest Activ edge.
    pub act_far: Nm,
    /// Gate bar and drain bus (one line: the gate contact at its left end).
    pub gate_drain: Nm,
}

impl BandPlan {
    /// Widest finger that fits, with the source on the rail or on a bus.
    pub fn finger_max(&self, source_on_rail: bool) -> Nm {
        self.act_far - if source_on_rail { self.act_rail } else { self.act_bus }
    }
}

/// The vertical plan of the slice, independent of cell width.
#[derive(Clone, Debug)]
pub struct Slice {
    pub kind: Height,
    pub row_pitch: Nm,
    pub col_pitch: Nm,
    pub half_rows: usize,
    /// One half-row: the kit's row height.
    pub half_height: Nm,
    pub height: Nm,
    /// Metal1 rail width: the kit's.
    pub rail_width: Nm,
    /// Guard-strip Activ width: one contact with its Activ enclosure.
    pub ring_act: Nm,
    /// Guard-strip Metal1 width: wide enough to land a Via1 (two rows).
    pub ring_m1: Nm,
    /// pSD enclosure of P+ strips.
    pub ring_psd_enc: Nm,
    /// Centre of the P+ guard strip over an NMOS band, from the VSS edge.
    pub ptap: Nm,
    /// NWell edge, from the VSS edge.
    pub nwell_edge: Nm,
    /// How far the P+ guard strip's Activ stays inside the cell's sides: a
    /// neighbour's NWell may reach one column past its side (the kit's
    /// cells reach 0.24 to 0.30 um), and a substrate tie keeps NW.f from it.
    pub strip_inset: Nm,
    pub nmos: BandPlan,
    pub pmos: BandPlan,
    /// Largest distance of a bus from the track its router node is on
    /// (`docs/slice.md`, Devices).
    pub max_offset: Nm,
}

impl Slice {
    pub fn new(t: &Tech, kind: Height) -> Slice {
        let row_pitch = t.track_pitch[0];
        assert_eq!(row_pitch, t.track_pitch[2], "Metal1 and Metal3 tracks must coincide");
        // One-row cells route Metal4 on the Metal3 tracks (`routing_layers`).
        assert!(row_pitch >= t.derived_pitch(4), "Metal4 on the Metal3 tracks needs a pitch of {} nm", t.derived_pitch(4));
        let col_pitch = t.track_pitch[1];
        let h = t.kit_row_height;
        assert_eq!(h % row_pitch, 0, "the kit's row must be a whole number of tracks");
        let rh = t.kit_rail_width / 2;
        let ring_act = t.snap(t.cnt_width + 2 * t.cnt_act_enc);
        // The P+ guard strip's Metal1: wide enough to land a Via1 (VSS) in
        // the two-row slice; at one row the Metal1 width alone, which brings
        // the strip and the NWell over it 20 nm down: the one-row NWell,
        // merged with a kit row's above it (MX, sharing the VDD edge), is
        // then as wide as the kit DRC's nBuLay derivation needs with every
        // kit cell, as two kit rows are (docs/slice.md, Two heights).
        let ring_m1 = if kind.half_rows == 1 { t.metal(1).min_width } else { t.wire_width(1) };
        let bus = t.wire_width(1);
        let m1s = t.metal(1).min_space;
        let ring_psd_enc = t.psd_enc_pact_pwell.max(t.psd_over_pcnt - (ring_act - t.cnt_width) / 2);
        // Metal1 straps start this far past their Activ edge (the contact's
        // Activ enclosure less its Metal1 endcap).
        let strap_drop = t.cnt_act_enc - t.m1_cnt_endcap;
        let poly_pad = t.cnt_width + 2 * t.cnt_gat_enc;
        // A device's far Activ edge below its gate/drain line: source straps
        // clear the drain bus, Activ clears the gate bar and its contact.
        let gate_clear = (bus / 2 + m1s - strap_drop)
            .max(poly_pad / 2 + t.gat_space_act)
            .max(t.cnt_width / 2 + t.cnt_gat_space_act);
        // A bus not on the rail's net keeps the wide-line space from the rail.
        let source_bus = rh + t.m1_wide_space + bus / 2;
        let act_bus = source_bus + bus / 2 + m1s - strap_drop;
        // Beside the rail: drain straps clear the rail, the gate endcap the
        // rail's strip, and the device's implant the strip's.
        let ring_half = ring_act / 2;
        let common_rail = (rh + m1s - strap_drop).max(ring_half + t.gat_space_act + t.gat_endcap).max(ring_half + t.act_space);
        let psd_top = ring_half + ring_psd_enc;
        let nmos_rail = common_rail.max(psd_top + t.psd_space_nact_pwell).max(psd_top + t.psd_space_ngate);
        let pmos_rail = common_rail.max(ring_half + t.psd_space_nact_nwell + t.psd_enc_pgate);
        // The P+ strip over the NMOS band, from its gate/drain line: Metal1
        // space, the gate bar's space to Activ, and the NMOS implant spaces.
        let strip_above_for = |strip_m1: Nm| {
            (bus / 2 + m1s + strip_m1 / 2).max(poly_pad / 2 + t.gat_space_act + ring_half).max(-gate_clear + t.psd_space_ngate + psd_top)
        };
        let nwell_above = ring_half + t.nw_space_ptie;
        // The PMOS far Activ edge, from the P+ strip: inside the NWell by
        // NW.c, its gate/drain line clear of the strip's Metal1 and Activ.
        let pmos_far_above_for = |strip_m1: Nm| {
            let pmos_gd_above = (strip_m1 / 2 + m1s + bus / 2).max(ring_half + t.gat_space_act + poly_pad / 2);
            (nwell_above + t.nw_enc_pact).max(pmos_gd_above + gate_clear)
        };
        // The NMOS band takes all the height the PMOS band does not need to
        // hold one contacted finger of a PMOS whose source is not VDD, with
        // the two-row slice's strip (so both heights share the NMOS line).
        let pmos_act_bus = act_bus.max(pmos_rail);
        let full = t.wire_width(1);
        let chain = strip_above_for(full) + pmos_far_above_for(full);
        let gd = (h - pmos_act_bus - crate::place::finger_min(t) - chain) / t.grid * t.grid;
        let (strip_above, pmos_far_above) = (strip_above_for(ring_m1), pmos_far_above_for(ring_m1));
        let ptap = gd + strip_above;
        let nwell_edge = ptap + nwell_above;
        let pmos_far_y = ptap + pmos_far_above;
        let pmos_gd_y = pmos_far_y - gate_clear;
        let s = Slice {
            kind,
            row_pitch,
            col_pitch,
            half_rows: kind.half_rows,
            half_height: h,
            height: kind.half_rows as Nm * h,
            rail_width: t.kit_rail_width,
            ring_act,
            ring_m1,
            ring_psd_enc,
            ptap,
            nwell_edge,
            strip_inset: col_pitch + t.nw_space_ptie,
            nmos: BandPlan {
                act_rail: nmos_rail,
                source_bus,
                act_bus: act_bus.max(nmos_rail),
                act_far: gd - gate_clear,
                gate_drain: gd,
            },
            pmos: BandPlan {
                act_rail: pmos_rail,
                source_bus,
                act_bus: pmos_act_bus,
                act_far: h - pmos_far_y,
                gate_drain: h - pmos_gd_y,
            },
            max_offset: (2 * row_pitch - t.via_pad_len(2) - t.metal(2).min_space) / 2,
        };
        for (what, y) in [
            ("NMOS source bus", s.nmos.source_bus),
            ("NMOS gate/drain line", s.nmos.gate_drain),
            ("P+ guard strip", s.ptap),
            ("PMOS gate/drain line", h - s.pmos.gate_drain),
            ("PMOS source bus", h - s.pmos.source_bus),
        ] {
            let off = s.offset(y);
            assert!(off.abs() <= s.max_offset, "{what} at {y} nm is {off} nm off its track (at most {})", s.max_offset);
        }
        s
    }

    /// Tracks in a slice (the top edge's is `rows()`).
    pub fn rows(&self) -> usize {
        (self.height / self.row_pitch) as usize
    }

    /// Tracks in a half-row.
    pub fn half_tracks(&self) -> usize {
        (self.half_height / self.row_pitch) as usize
    }

    pub fn row_y(&self, row: usize) -> Nm {
        row as Nm * self.row_pitch
    }

    /// The track nearest `y`, where the router reaches a bus at `y`.
    pub fn row_of(&self, y: Nm) -> usize {
        ((y + self.row_pitch / 2).div_euclid(self.row_pitch)) as usize
    }

    fn offset(&self, y: Nm) -> Nm {
        y - self.row_y(self.row_of(y))
    }

    /// VSS edge of half-row `half` and whether the half-row grows up from it.
    fn vss_edge(&self, half: usize) -> (Nm, bool) {
        if half % 2 == 0 { (half as Nm * self.half_height, true) } else { ((half + 1) as Nm * self.half_height, false) }
    }

    /// Every band of the slice, NMOS bands first.
    pub fn bands(&self) -> Vec<Band> {
        [false, true].into_iter().flat_map(|pmos| (0..self.half_rows).map(move |half| Band { half, pmos })).collect()
    }

    pub fn plan(&self, band: Band) -> &BandPlan {
        if band.pmos { &self.pmos } else { &self.nmos }
    }

    pub fn band_frame(&self, band: Band) -> BandFrame {
        let (vss, up) = self.vss_edge(band.half);
        if band.pmos {
            let vdd = if up { vss + self.half_height } else { vss - self.half_height };
            BandFrame { origin: vdd, up: !up }
        } else {
            BandFrame { origin: vss, up }
        }
    }

    /// Net of the rail on edge `k` (0 at the bottom).
    pub fn rail_net(k: usize) -> &'static str {
        if k % 2 == 0 { "VSS" } else { "VDD" }
    }

    /// y of every P+ guard strip's centre.
    pub fn ptap_ys(&self) -> Vec<Nm> {
        (0..self.half_rows).map(|h| BandFrame { origin: self.vss_edge(h).0, up: self.vss_edge(h).1 }.y(self.ptap)).collect()
    }

    /// Tracks of the VDD rails (inside the slice) and of the P+ strips,
    /// where the router lands VDD and VSS terminals the devices do not strap.
    /// In the slice one kit row high the VDD rail is its top edge: VDD lands
    /// on the track under it, on a Metal1 strap down from the rail
    /// ([`Slice::vdd_strap`]).
    pub fn vdd_rows(&self) -> Vec<usize> {
        if self.half_rows == 1 {
            return vec![self.half_tracks() - 1];
        }
        (1..self.half_rows).step_by(2).map(|k| self.row_of(k as Nm * self.half_height)).collect()
    }

    /// The Metal1 strap that carries a VDD landing at (`col`, `row`) to
    /// the VDD rail, where the rail is the slice's top edge (one kit row):
    /// the Via1 pad on the track, up into the rail. None for any other
    /// row (a device's own VDD landing) and where VDD lands on a rail.
    pub fn vdd_strap(&self, t: &Tech, col: usize, row: usize) -> Option<Rect> {
        let (x, w, pad) = (col as Nm * self.col_pitch, t.wire_width(1), t.via_pad_len(1));
        (self.half_rows == 1 && self.vdd_rows() == [row])
            .then(|| Rect::new(x - w / 2, self.row_y(row) - pad / 2, x + w / 2, self.height))
    }

    /// None at one row: its guard strip's Metal1 is too narrow for a Via1.
    pub fn vss_rows(&self) -> Vec<usize> {
        if self.half_rows == 1 {
            return vec![];
        }
        self.ptap_ys().into_iter().map(|y| self.row_of(y)).collect()
    }

    /// Routing layers of the cell router: Metal2 and Metal3, and Metal4
    /// (horizontal, on the Metal3 tracks) in a slice one kit row high, whose
    /// bias tracks leave Metal3 six free tracks, too few for stacked logic
    /// (docs/slice.md). The two-row slice leaves Metal4 to the block.
    pub fn routing_layers(&self) -> usize {
        if self.half_rows == 1 { crate::route::MAX_LAYERS } else { 2 }
    }

    /// Signal pins are Metal2 stubs where no device has a landing of its
    /// own: on the three tracks centred on the first VDD rail where it runs
    /// through the slice (the block router gets three places to land a
    /// Via2); in a slice one kit row high, whose VDD rail is its top edge,
    /// on the tracks between the PMOS gate/drain line and that edge, so that
    /// a stub blocks the Metal2 of no NMOS landing.
    pub fn pin_rows(&self) -> Vec<usize> {
        let r = self.half_tracks();
        if self.half_rows > 1 {
            vec![r - 1, r, r + 1]
        } else {
            (self.row_of(r as Nm * self.row_pitch - self.pmos.gate_drain) + 1..r).collect()
        }
    }

    /// Vn runs on Metal3 on the first track over the lowest NMOS band, where
    /// the tails stand.
    pub fn vn_row(&self) -> usize {
        1
    }

    /// Vp runs on Metal3 over the lowest PMOS band, clear of the pin rows.
    pub fn vp_row(&self) -> usize {
        self.half_tracks() - 2
    }

    /// Bottom and top of each NWell (one around each VDD rail).
    pub fn nwells(&self, t: &Tech) -> Vec<(Nm, Nm)> {
        let reach = self.half_height - self.nwell_edge;
        let past_edge = self.ring_act / 2 + t.nw_enc_ntie;
        (0..=self.half_rows)
            .filter(|k| k % 2 == 1)
            .map(|k| {
                let y = k as Nm * self.half_height;
                let top = if k == self.half_rows { y + past_edge } else { y + reach };
                (y - reach, top)
            })
            .collect()
    }

    /// A cell `width` wide has a P+ guard strip if the strip between the
    /// insets holds a contact and its pSD meets the minimum area (pSD.k).
    fn has_strip(&self, t: &Tech, width: Nm) -> bool {
        let len = width - 2 * self.strip_inset;
        let psd = (len + 2 * self.ring_psd_enc) as i128 * (self.ring_act + 2 * self.ring_psd_enc) as i128;
        len >= self.ring_act && psd >= t.psd_min_area
    }

    /// Rails, guard strips and NWell of a cell `width` wide. Rails and their
    /// strips run the full width, as the kit's do, so that rows of either
    /// library abut; the P+ guard strips stay `strip_inset` inside the
    /// sides, and Metal1 straps at both sides tie them to the VSS rails.
    pub fn frame(&self, t: &Tech, width: Nm) -> Layout {
        let mut l = Layout::default();
        let (a, c) = (self.ring_act / 2, t.cnt_width);
        let cols = (width / self.col_pitch) as usize;
        let mid_contacts = |l: &mut Layout, y: Nm, x0: Nm, x1: Nm, net: &str| {
            for i in 0..cols {
                let x = i as Nm * self.col_pitch + self.col_pitch / 2;
                if x - c / 2 - t.cnt_act_enc >= x0 && x + c / 2 + t.cnt_act_enc <= x1 {
                    l.add(Lyr::Cont, Rect::centered(x, y, c, c), Some(net));
                }
            }
        };
        for k in 0..=self.half_rows {
            let y = k as Nm * self.half_height;
            let net = Self::rail_net(k);
            let vss = net == "VSS";
            let strip = Rect::new(0, y - a, width, y + a);
            l.add(Lyr::Activ, strip, Some(net));
            l.add(if vss { Lyr::PTie } else { Lyr::NTie }, strip, Some(net));
            if vss {
                l.add(Lyr::PSd, strip.grow(self.ring_psd_enc, self.ring_psd_enc), Some(net));
            }
            l.add(Lyr::Metal(1), Rect::new(0, y - self.rail_width / 2, width, y + self.rail_width / 2), Some(net));
            mid_contacts(&mut l, y, 0, width, net);
        }
        let m1_in = t.metal(1).min_space / 2;
        let m = self.ring_m1 / 2;
        for half in 0..self.half_rows {
            let (edge, up) = self.vss_edge(half);
            let y = BandFrame { origin: edge, up }.y(self.ptap);
            let (x0, x1) = (self.strip_inset, width - self.strip_inset);
            if self.has_strip(t, width) {
                let s = Rect::new(x0, y - a, x1, y + a);
                l.add(Lyr::Activ, s, Some("VSS"));
                l.add(Lyr::PTie, s, Some("VSS"));
                l.add(Lyr::PSd, s.grow(self.ring_psd_enc, self.ring_psd_enc), Some("VSS"));
                mid_contacts(&mut l, y, x0, x1, "VSS");
            }
            l.add(Lyr::Metal(1), Rect::new(m1_in, y - m, width - m1_in, y + m), Some("VSS"));
            let (lo, hi) = (edge.min(y), edge.max(y));
            for x in [m1_in, width - m1_in - self.ring_m1] {
                l.add(Lyr::Metal(1), Rect::new(x, lo, x + self.ring_m1, hi + m), Some("VSS"));
            }
        }
        // The N+ strips end at the sides: the NWell encloses them by NW.e.
        let nw = t.nw_enc_ntie;
        // pSD over each PMOS band, across the cell as the kit's cells draw
        // theirs: from the P+ guard strip's pSD to pSD.d1 short of the N+
        // strip under the VDD rail.
        let psd_top = self.half_height - self.ring_act / 2 - t.psd_space_nact_nwell;
        for half in 0..self.half_rows {
            let (edge, up) = self.vss_edge(half);
            let f = BandFrame { origin: edge, up };
            let (a, b) = (f.y(self.ptap), f.y(psd_top));
            l.add(Lyr::PSd, Rect::new(0, a.min(b), width, a.max(b)), None);
        }
        for (y0, y1) in self.nwells(t) {
            l.add(Lyr::NWell, Rect::new(-nw, y0, width + nw, y1), Some("VDD"));
        }
        // Beyond the sides stands a neighbour, ours or the kit's: devices keep
        // half of each space rule from the outline (`SpacingRules`).
        let far = self.height;
        for r in [Rect::new(-far, -far, 0, 2 * far), Rect::new(width, -far, width + far, 2 * far)] {
            l.add(Lyr::Outside, r, None);
        }
        l
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::rules::Kit;

    fn tech() -> Tech {
        Tech::load(&Kit::from_env().expect("tests need PDK_ROOT with ihp-sg13g2")).unwrap()
    }

    #[test]
    fn half_rows_are_kit_rows_and_every_class_holds_a_finger() {
        let t = tech();
        for h in HEIGHTS {
            let s = Slice::new(&t, h);
            assert_eq!(s.height, h.half_rows as Nm * t.kit_row_height);
            // Pins lie inside the cell, clear of its edge tracks.
            assert!(s.pin_rows().len() >= 2 && s.pin_rows().iter().all(|&r| r > 0 && r < s.rows()));
        }
        let s = Slice::new(&t, HEIGHTS[0]);
        assert_eq!(s.rail_width, t.kit_rail_width);
        let min = crate::place::finger_min(&t);
        // The split gives the narrowest class exactly one contacted finger.
        assert_eq!(s.pmos.finger_max(false), min);
        for p in [s.nmos, s.pmos] {
            assert!(p.finger_max(true) > p.finger_max(false) && p.finger_max(false) >= min);
        }
        // The NWell keeps NW.f from the P+ guard strip, the PMOS NW.c inside it.
        assert_eq!(s.nwell_edge, s.ptap + s.ring_act / 2 + t.nw_space_ptie);
        assert!(t.kit_row_height - s.pmos.act_far - s.nwell_edge >= t.nw_enc_pact);
    }

    #[test]
    fn site_holds_the_full_width_layers_and_leaves_no_nwell_notch() {
        let t = tech();
        let s = Slice::new(&t, HEIGHTS[0]);
        let w = SITE_COLUMNS as Nm * s.col_pitch;
        // A bias track and a rail strip's pSD alone in one site meet their areas.
        assert!(w as i128 * t.wire_width(BIAS_METAL as usize) as i128 >= t.metal(BIAS_METAL as usize).min_area);
        assert!((w + 2 * s.ring_psd_enc) as i128 * (s.ring_act + 2 * s.ring_psd_enc) as i128 >= t.psd_min_area);
        // Between two neighbours whose NWell reaches past their sides (the
        // kit's cells: NW.e, 0.24 um, up to 0.30 um), no notch below NW.b;
        // one column less would leave one even at NW.e.
        let notch = t.rules.nm("NW_b").unwrap();
        let kit_reach = 300;
        assert!(w - 2 * kit_reach >= notch);
        assert!((SITE_COLUMNS as Nm - 1) * s.col_pitch - 2 * t.nw_enc_ntie < notch);
    }
}
