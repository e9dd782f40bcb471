//! Placement on the symbolic grid: each device goes to a band (the NMOS or
//! PMOS band of a half-row, [`assign_bands`]) and stands left to right in
//! it, sliding right one column at a time until the kit's spacing rules hold
//! against the slice's strips and the band's devices; the cell is then as
//! narrow as its widest band and the pins allow, in whole columns.

use std::collections::{BTreeMap, BTreeSet};

use crate::description::{Description, DeviceKind, Role, VDD, VN, VSS};
use crate::device::{self, Lane, MosArgs, Partner, Placed, ResArgs};
use crate::geom::{Layout, Shape, SpacingRules};
use crate::rules::{Error, Nm, Result, Tech};
use crate::sizing::Sizing;
use crate::slice::{Band, PIN_METAL, SITE_COLUMNS, Slice};

#[derive(Clone, Debug)]
pub struct Placement {
    /// Cell width in columns; the cell spans x = 0 .. cols * col_pitch.
    pub cols: usize,
    pub devices: Vec<Placed>,
    /// Candidate columns for the signal pins, best first (see [`pin_choices`]):
    /// each lists a column per pin, in the order of the description's `pins`.
    pub pin_choices: Vec<Vec<usize>>,
    /// Free columns between the rails of each pin group ([`pin_gaps`]).
    pub pin_gaps: Vec<usize>,
}

/// Columns of the signal pins, left to right, in a cell `cols` columns
/// wide. The rails of a differential signal sit `gaps[i] + 1` columns apart
/// (adjacent, unless [`pin_gaps`] leaves free columns between them), the
/// signals keep the order of the description with at least one free column
/// between them and clear of the edge columns (the guard ring's). Within
/// that, each signal's centre sits as near as it can to `want2` / 2 (in
/// half columns: the mean column of the device terminals it connects),
/// which keeps its wires short.
pub fn pin_columns(groups: &[Vec<String>], gaps: &[usize], cols: usize, want2: &[i64]) -> Vec<usize> {
    let n = groups.len();
    let step: Vec<i64> = gaps.iter().map(|&g| g as i64 + 1).collect();
    let len: Vec<i64> = (0..n).map(|i| (groups[i].len() as i64 - 1) * step[i] + 1).collect();
    let mut start: Vec<i64> = (0..n).map(|i| (want2[i] - (len[i] - 1)).div_euclid(2)).collect();
    for i in 0..n {
        let lo = if i == 0 { 1 } else { start[i - 1] + len[i - 1] + 1 };
        start[i] = start[i].max(lo);
    }
    for i in (0..n).rev() {
        let hi = if i == n - 1 { cols as i64 - 1 - len[i] } else { start[i + 1] - 1 - len[i] };
        start[i] = start[i].min(hi);
    }
    let (start, step) = (&start, &step);
    (0..n).flat_map(|i| (0..groups[i].len() as i64).map(move |k| (start[i] + k * step[i]) as usize)).collect()
}

/// Free columns between the neighbouring rails of each pin group. The two
/// pins of a storage node (`storage` in the description) keep the storage
/// separation of docs/slice.md, like their routed wires: the fewest free
/// columns that leave that much between the stubs (one). In the slice one
/// kit row high so do the two pins of every differential output: its rails
/// leave their stubs on Metal2 downwards (the Metal3 over a stub is its
/// landing from above, the track under it Vp), and from adjacent columns
/// they would run a column apart, nearer than the output separation.
/// Every other pair sits on adjacent columns.
pub fn pin_gaps(t: &Tech, slice: &Slice, desc: &Description) -> Vec<usize> {
    let stub = t.wire_width(PIN_METAL as usize);
    let min = crate::cell::storage_separation(slice).max(crate::cell::output_separation(slice));
    let gap = (0..).find(|&g: &usize| (g as Nm + 1) * slice.col_pitch - stub >= min).expect("some gap is wide enough");
    let apart = |g: &Vec<String>| {
        let storage = desc.storage.iter().any(|s| g.contains(&format!("{s}_P")));
        let output = slice.half_rows == 1 && g.len() == 2 && !desc.is_input(&g[0]);
        storage || output
    };
    desc.pin_groups.iter().map(|g| if apart(g) { gap } else { 0 }).collect()
}

/// [`pin_columns`] moved right, signal by signal, off the `taken` columns:
/// `None` if the pins then no longer fit.
fn pin_columns_off(groups: &[Vec<String>], gaps: &[usize], cols: usize, first: &[usize], taken: &BTreeSet<usize>) -> Option<Vec<usize>> {
    let mut out = Vec::new();
    let (mut lo, mut k) = (1, 0);
    for (g, gap) in groups.iter().zip(gaps) {
        let step = gap + 1;
        let mut start = first[k].max(lo);
        while (0..g.len()).any(|i| taken.contains(&(start + i * step))) {
            start += 1;
        }
        let end = start + (g.len() - 1) * step;
        if end + 1 >= cols {
            return None;
        }
        out.extend((0..g.len()).map(|i| start + i * step));
        lo = end + 2;
        k += g.len();
    }
    Some(out)
}

/// Columns a pin stub on `pin_rows` may not take: a device lands on the
/// pin rows or the track next to them there (in a slice one kit row high,
/// every load's gate/drain line), and a stub would block that landing.
pub fn pin_blocked_columns(pin_rows: &[usize], placed: &[Placed]) -> BTreeSet<usize> {
    let (lo, hi) = (pin_rows[0].saturating_sub(1), pin_rows[pin_rows.len() - 1] + 1);
    placed.iter().flat_map(|d| &d.access).filter(|a| a.row >= lo && a.row <= hi).flat_map(|a| a.cols.clone()).collect()
}

/// Pin arrangements to try, in this order: each signal near the device
/// terminals it joins; all packed at the left; spread evenly over the
/// width; each moved off the columns where a stub would block a device's
/// landing ([`pin_blocked_columns`]). Which one routes depends on the cell;
/// the router takes the first that does.
pub fn pin_choices(groups: &[Vec<String>], gaps: &[usize], cols: usize, placed: &[Placed], pin_rows: &[usize]) -> Vec<Vec<usize>> {
    let taken = pin_blocked_columns(pin_rows, placed);
    let near: Vec<i64> = groups
        .iter()
        .map(|g| {
            let cs: Vec<usize> =
                placed.iter().flat_map(|d| &d.access).filter(|a| g.contains(&a.net)).flat_map(|a| a.cols.clone()).collect();
            if cs.is_empty() { cols as i64 } else { (2 * cs.iter().sum::<usize>() / cs.len()) as i64 }
        })
        .collect();
    let packed = vec![0; groups.len()];
    let n = groups.len().max(1);
    let spread: Vec<i64> = (0..groups.len()).map(|i| ((2 * i + 1) * cols / n) as i64).collect();
    let mut out: Vec<Vec<usize>> = Vec::new();
    for want in [near, packed, spread] {
        let mut c = pin_columns(groups, gaps, cols, &want);
        if c.iter().any(|x| taken.contains(x)) {
            match pin_columns_off(groups, gaps, cols, &c, &taken) {
                Some(off) => c = off,
                None => continue,
            }
        }
        if !out.contains(&c) {
            out.push(c);
        }
    }
    out
}

/// Narrowest cell that holds the pins packed: signals with their gaps, a
/// free column between them, and an edge column at each side.
pub fn pin_min_columns(groups: &[Vec<String>], gaps: &[usize]) -> usize {
    let used: usize = groups.iter().zip(gaps).map(|(g, gap)| g.len() + (g.len().saturating_sub(1)) * gap).sum();
    used + groups.len().saturating_sub(1) + 2
}

/// Far to the right of any device: used to test a device against the
/// slice's horizontal strips alone.
const FAR_COLUMNS: usize = 1024;

/// A device placed in a band starts no further left than the column under
/// the band's rightmost shape: nothing left of that can be legal, and the
/// slide then has only a few columns to test.
fn first_free_column(row: &[Shape], col_pitch: Nm) -> usize {
    row.iter().map(|s| s.rect.x1).max().map_or(1, |x| (x / col_pitch).max(1) as usize)
}

/// The resistor lane of an NMOS band: as close to the rail's strip as the
/// EXTBlock-to-pSD space allows, moved up to within the router's offset of
/// a track; reached on that track.
fn resistor_lane(t: &Tech, slice: &Slice, band: Band, width: Nm) -> Lane {
    let half = device::rppd_half_height(t, width);
    let ring_psd_top = slice.ring_act / 2 + slice.ring_psd_enc;
    let frame = slice.band_frame(band);
    let mut local = t.snap(ring_psd_top + t.ext_space_psd + half);
    while (frame.y(local) - slice.row_y(slice.row_of(frame.y(local)))).abs() > slice.max_offset {
        local += t.grid;
    }
    let y = frame.y(local);
    Lane { y, row: slice.row_of(y), band }
}

/// Narrowest finger pemsyn draws: it must hold a contact column, Cont plus
/// its Activ enclosure on both sides (the kit's Cnt.a and Cnt.c), or the
/// drain and source cannot be contacted.
pub fn finger_min(t: &Tech) -> Nm {
    t.cnt_width + 2 * t.cnt_act_enc
}

/// Widest finger (on the grid) of each device class: (NMOS, PMOS) x
/// (source on its rail, source on a bus). The sizing searches up to these.
pub fn finger_max(slice: &Slice) -> [[Nm; 2]; 2] {
    [slice.nmos, slice.pmos].map(|p| [p.finger_max(true), p.finger_max(false)])
}

/// Which band each device stands in (half-row 0 is the bottom one). Tails
/// and every device gated by Vn stand in the lowest NMOS band, beside the Vn
/// track. The other NMOS devices follow in the description's order, the two
/// sides of a pair together, each into the NMOS band least filled so far, so
/// that the bands, whose widest sets the cell's width, come out even. Loads
/// stand in the PMOS band of the half-row whose NMOS band holds the devices
/// whose drains they share; other PMOS devices and resistors go where their
/// band is least filled. With `by_level`, the NMOS devices go by stack level
/// instead (the first level beside the tails when higher levels exist, the
/// rest in the top band), which routes some cells the balanced bands do not.
fn assign_bands(slice: &Slice, desc: &Description, widths: &[Nm], by_level: bool) -> Vec<Band> {
    let mut filled: BTreeMap<Band, Nm> = BTreeMap::new();
    let mut out: Vec<Option<Band>> = vec![None; desc.devices.len()];
    let least = |filled: &BTreeMap<Band, Nm>, pmos: bool| {
        (0..slice.half_rows)
            .map(|half| Band { half, pmos })
            .min_by_key(|b| (filled.get(b).copied().unwrap_or(0), b.half))
            .expect("a slice has a half-row")
    };
    for (i, d) in desc.devices.iter().enumerate() {
        if d.kind == DeviceKind::Nmos && (d.role == Role::Tail || d.gate == VN) {
            let b = Band { half: 0, pmos: false };
            *filled.entry(b).or_default() += widths[i];
            out[i] = Some(b);
        }
    }
    // The other NMOS devices, a pair's two sides (same role and source,
    // next to each other in the description) as one group.
    let mut i = 0;
    while i < desc.devices.len() {
        let d = &desc.devices[i];
        if d.kind != DeviceKind::Nmos || out[i].is_some() {
            i += 1;
            continue;
        }
        let mut j = i + 1;
        while j < desc.devices.len() && j < i + 2 {
            let e = &desc.devices[j];
            if e.kind == d.kind && e.role == d.role && e.source == d.source && out[j].is_none() && matches!(d.role, Role::Pair(_) | Role::Hold(_)) {
                j += 1;
            } else {
                break;
            }
        }
        // By level instead: the first level beside the tails when higher
        // levels exist, the rest in the top band.
        let deepest = desc.devices.iter().filter_map(|d| match d.role { Role::Pair(l) | Role::Hold(l) => Some(l), _ => None }).max();
        let b = match (by_level, &d.role) {
            (true, Role::Pair(1)) if deepest > Some(1) => Band { half: 0, pmos: false },
            (true, _) => Band { half: slice.half_rows - 1, pmos: false },
            (false, _) => least(&filled, false),
        };
        for k in i..j {
            *filled.entry(b).or_default() += widths[k];
            out[k] = Some(b);
        }
        i = j;
    }
    // Loads: beside the band of the devices whose drains they share.
    for (i, d) in desc.devices.iter().enumerate() {
        if d.role == Role::Load {
            let half = desc
                .devices
                .iter()
                .zip(&out)
                .find_map(|(e, b)| (e.kind == DeviceKind::Nmos && e.drain == d.drain).then_some(*b).flatten())
                .map_or(0, |b| b.half);
            let b = Band { half, pmos: true };
            *filled.entry(b).or_default() += widths[i];
            out[i] = Some(b);
        }
    }
    for (i, d) in desc.devices.iter().enumerate() {
        if out[i].is_none() {
            let b = least(&filled, d.kind == DeviceKind::Pmos);
            *filled.entry(b).or_default() += widths[i];
            out[i] = Some(b);
        }
    }
    out.into_iter().map(|b| b.expect("every device has a band")).collect()
}

pub fn place(t: &Tech, slice: &Slice, desc: &Description, sizing: &Sizing, by_level: bool) -> Result<Placement> {
    let rules = SpacingRules::from_tech(t);
    let row = sizing.row(&desc.sizes, desc.drive.as_ref()).map_err(|e| Error(format!("{}: cell {}: {e}", desc.path.display(), desc.cell)))?;
    let open_frame = slice.frame(t, (2 * FAR_COLUMNS) as Nm * slice.col_pitch);
    let mut sizes = Vec::new();
    for d in &desc.devices {
        sizes.push(row.size(&d.role, t.grid)?);
    }
    // Width a device takes along its band, to balance the bands: its gates,
    // and about two columns for its gate contact and the space to the next.
    let widths: Vec<Nm> = desc
        .devices
        .iter()
        .zip(&sizes)
        .map(|(d, s)| {
            2 * slice.col_pitch + if d.kind == DeviceKind::Rppd { s.l } else { s.nf as Nm * t.contacted_gate_pitch(s.l) }
        })
        .collect();
    let bands = assign_bands(slice, desc, &widths, by_level);
    let mut placed: Vec<Placed> = Vec::new();
    let mut band_shapes: BTreeMap<Band, Vec<Shape>> = BTreeMap::new();
    let mut cursor: BTreeMap<Band, usize> = BTreeMap::new();
    // Slide `make` right from the band's cursor until it clears the frame
    // and the band's devices.
    let mut slide = |band: Band, make: &dyn Fn(usize) -> Placed, placed: &mut Vec<Placed>| {
        let shapes = band_shapes.entry(band).or_default();
        let mut col = cursor.get(&band).copied().unwrap_or(1).max(first_free_column(shapes, slice.col_pitch));
        let dev = loop {
            let d = make(col);
            if !rules.conflict(&d.layout.shapes, &open_frame.shapes) && !rules.conflict(&d.layout.shapes, shapes) {
                break d;
            }
            col += 1;
        };
        cursor.insert(band, col + 1);
        shapes.extend(dev.layout.shapes.iter().cloned());
        placed.push(dev);
    };
    // Loads stand in the order of the devices whose drains they share, so
    // that each sits under its own drains and the two rails of an output
    // need not cross between the bands.
    let key = |i: usize| -> usize {
        let d = &desc.devices[i];
        if d.role != Role::Load {
            return i;
        }
        desc.devices.iter().position(|e| e.kind == DeviceKind::Nmos && e.drain == d.drain).unwrap_or(i)
    };
    let mut order: Vec<usize> = (0..desc.devices.len()).filter(|&i| desc.devices[i].kind != DeviceKind::Rppd).collect();
    order.sort_by_key(|&i| (key(i), i));
    // The two sides of a pair, or two loads, next to each other in a band
    // with the same size, source and an even finger count share the source
    // column between them in one Activ.
    let shares = |i: usize, j: usize| {
        let (a, b) = (&desc.devices[i], &desc.devices[j]);
        let same_role = match (&a.role, &b.role) {
            (Role::Pair(x), Role::Pair(y)) | (Role::Hold(x), Role::Hold(y)) => x == y,
            (Role::Load, Role::Load) => true,
            _ => false,
        };
        same_role && a.kind == b.kind && a.source == b.source && bands[i] == bands[j] && sizes[i] == sizes[j] && sizes[i].nf % 2 == 0
    };
    let mut k = 0;
    while k < order.len() {
        let i = order[k];
        let partner = order.get(k + 1).copied().filter(|&j| shares(i, j));
        k += if partner.is_some() { 2 } else { 1 };
        let spec = &desc.devices[i];
        let (size, band) = (sizes[i], bands[i]);
        let pmos = spec.kind == DeviceKind::Pmos;
        let min_wf = finger_min(t);
        if size.wf < min_wf {
            return Err(Error(format!(
                "{}:{}: device {} has fingers of {} nm, narrower than a contacted Activ ({} nm)",
                desc.path.display(),
                spec.line,
                spec.name,
                size.wf,
                min_wf
            )));
        }
        let on_rail = spec.source == if pmos { VDD } else { VSS };
        let plan = slice.plan(band);
        // The finger is drawn as the sizing table gives it: a finger too wide
        // for the band is an error, not silently folded, because narrower
        // fingers are a different device for the models (narrow-width
        // effects move the current by several percent).
        let max = plan.finger_max(on_rail);
        if size.wf > max {
            return Err(Error(format!(
                "{}:{}: device {} ({} fingers of {} nm) does not fit the slice: a {} finger with its source {} is at most {} nm; size it with narrower fingers",
                desc.path.display(),
                spec.line,
                spec.name,
                size.nf,
                size.wf,
                if pmos { "PMOS" } else { "NMOS" },
                if on_rail { "on its rail" } else { "on a bus" },
                max
            )));
        }
        // Gate pads and drain buses on the line keep the storage rule where
        // they carry both rails of a storage node.
        let mut on_line = vec![&spec.gate, &spec.drain];
        if let Some(j) = partner {
            on_line.extend([&desc.devices[j].gate, &desc.devices[j].drain]);
        }
        let storage_pair = desc.storage.iter().any(|n| {
            let (p, q) = (format!("{n}_P"), format!("{n}_N"));
            on_line.contains(&&p) && on_line.contains(&&q)
        });
        let gate_drain_space =
            if storage_pair { crate::cell::storage_separation(slice) } else { t.metal(1).min_space };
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
                    band,
                    plan,
                    frame: slice.band_frame(band),
                    source_on_rail: on_rail,
                    gate_drain_space,
                    partner: partner.map(|j| Partner {
                        name: &desc.devices[j].name,
                        gate: &desc.devices[j].gate,
                        drain: &desc.devices[j].drain,
                    }),
                },
            )
        };
        slide(band, &make, &mut placed);
    }
    // Resistors, one to a lane, in the NMOS band of their half-row.
    for (i, d) in desc.devices.iter().enumerate().filter(|(_, d)| d.kind == DeviceKind::Rppd) {
        let s = sizes[i];
        if s.wf < t.rppd_min_width {
            return Err(Error(format!(
                "{}:{}: resistor {} is {} nm wide, below Rppd.a ({} nm)",
                desc.path.display(),
                d.line,
                d.name,
                s.wf,
                t.rppd_min_width
            )));
        }
        let band = Band { half: bands[i].half, pmos: false };
        let args = [ResArgs { name: &d.name, width: s.wf, length: s.l, plus: &d.drain, minus: &d.source }];
        let lanes = [resistor_lane(t, slice, band, s.wf)];
        let make = |c: usize| device::rppd_group(t, slice.col_pitch, c, &lanes, &args);
        if rules.conflict(&make(FAR_COLUMNS).layout.shapes, &open_frame.shapes) {
            return Err(Error(format!(
                "{}:{}: resistor {} ({} nm wide) does not fit the slice",
                desc.path.display(),
                d.line,
                d.name,
                s.wf
            )));
        }
        slide(band, &make, &mut placed);
    }
    // Narrowest width whose frame clears every device and that holds the pins.
    let all: Vec<Shape> = placed.iter().flat_map(|d| d.layout.shapes.iter().cloned()).collect();
    let pin_gaps = pin_gaps(t, slice, desc);
    let min_cols = pin_min_columns(&desc.pin_groups, &pin_gaps);
    let right = all.iter().map(|s| s.rect.x1).max().unwrap_or(0);
    let mut cols = ((right / slice.col_pitch) as usize).max(min_cols);
    cols = cols.next_multiple_of(SITE_COLUMNS);
    while rules.conflict(&all, &slice.frame(t, cols as Nm * slice.col_pitch).shapes) {
        cols += SITE_COLUMNS;
    }
    let pin_choices = pin_choices(&desc.pin_groups, &pin_gaps, cols, &placed, &slice.pin_rows());
    Ok(Placement { cols, devices: placed, pin_choices, pin_gaps })
}

impl Placement {
    /// Device shapes merged into one layout (the pSD the PMOS need is the
    /// slice's, over each PMOS band).
    pub fn layout(&self) -> Layout {
        let mut l = Layout::default();
        for d in &self.devices {
            l.extend(d.layout.clone());
        }
        l
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pins_sit_near_their_devices_in_order() {
        let g = |n: &str| vec![format!("{n}_P"), format!("{n}_N")];
        let groups = vec![g("A"), g("B"), g("Z")];
        let adjacent = [0, 0, 0];
        assert_eq!(pin_min_columns(&groups, &adjacent), 10);
        // Packed when the cell is narrow, whatever the wish.
        assert_eq!(pin_columns(&groups, &adjacent, 10, &[18, 2, 10]), vec![1, 2, 4, 5, 7, 8]);
        // Near the wish when there is room, in order, P next to N.
        assert_eq!(pin_columns(&groups, &adjacent, 30, &[11, 31, 51]), vec![5, 6, 15, 16, 25, 26]);
        // Order wins over the wish.
        assert_eq!(pin_columns(&groups, &adjacent, 30, &[41, 7, 51]), vec![20, 21, 23, 24, 26, 27]);
    }

    #[test]
    fn storage_pins_keep_a_free_column_between_their_rails() {
        let g = |n: &str| vec![format!("{n}_P"), format!("{n}_N")];
        let groups = vec![g("D"), g("CK"), g("Q")];
        let gaps = [0, 0, 1];
        assert_eq!(pin_min_columns(&groups, &gaps), 11);
        // Packed: Q_P and Q_N one column apart, the other pairs adjacent.
        assert_eq!(pin_columns(&groups, &gaps, 11, &[0, 0, 0]), vec![1, 2, 4, 5, 7, 9]);
        // Near the wish: the pair is centred on it.
        assert_eq!(pin_columns(&groups, &gaps, 30, &[11, 31, 51]), vec![5, 6, 15, 16, 24, 26]);
        // Every arrangement keeps the gap, however narrow the wish.
        for want in [[0, 0, 0], [60, 60, 60], [11, 31, 51]] {
            let c = pin_columns(&groups, &gaps, 12, &want);
            assert_eq!((c[1] - c[0], c[3] - c[2], c[5] - c[4]), (1, 1, 2), "{c:?}");
        }
    }
}
