//! One cell from description to geometry: place, route, then draw the
//! routed wires, vias, pins and labels into the slice frame.

use std::collections::{BTreeMap, BTreeSet};

use crate::description::{Description, Kind, VDD, VN, VP, VSS};
use crate::geom::{Label, Layout, Lyr, Rect};
use crate::place::{self, Placement};
use crate::route::{self, Geometry, NetSpec, Node, Problem, Terminal};
use crate::rules::{Error, Nm, Result, Tech};
use crate::sizing::Sizing;
use crate::slice::{BIAS_METAL, Height, PIN_METAL, SITE_COLUMNS, STORAGE_SEPARATION_TRACKS, Slice};

/// A pin as LEF and the read-back see it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub metal: u8,
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    /// The slice height the cell is drawn at.
    pub kind: Height,
    pub width: Nm,
    pub height: Nm,
    pub layout: Layout,
    pub pins: Vec<Pin>,
    pub device_count: usize,
    /// Input signal pins, for LEF directions.
    pub inputs: BTreeSet<String>,
    /// Bias tracks (VN, VP) this cell drives: a device drain on them (the
    /// bias cell). Every other cell only takes its bias from them.
    pub bias_driven: BTreeSet<String>,
    pub storage: Vec<StorageRule>,
    /// The separations between inputs the router kept ([`separations`]).
    pub coupling_separation: Coupling,
}

/// The separation kept between the two rails of a storage node, with a
/// point on each rail's routed metal from which a checker can trace the net.
#[derive(Clone, Debug)]
pub struct StorageRule {
    pub rails: [String; 2],
    pub min: Nm,
    /// (metal, x, y) on each rail.
    pub seeds: [(u8, Nm, Nm); 2],
}

/// The separation between complementary storage rails: two Metal3 tracks.
pub fn storage_separation(slice: &Slice) -> Nm {
    STORAGE_SEPARATION_TRACKS * slice.row_pitch
}

/// The separation between the two rails of any other differential output:
/// one track pitch, so they never run on neighbouring tracks. The rails
/// switch in opposite directions, so capacitance between them counts twice
/// (Miller); run side by side along a wide cell it reached 39 fF in the X8
/// AND3, slowing it below the X4.
pub fn output_separation(slice: &Slice) -> Nm {
    slice.row_pitch
}

/// The cell of `desc` at slice height `height`, named by it ([`Height::cell_name`]).
pub fn build(t: &Tech, desc: &Description, sizing: &Sizing, height: Height) -> Result<Cell> {
    if !desc.heights.contains(&height) {
        let listed: Vec<String> = desc.heights.iter().map(|h| h.half_rows.to_string()).collect();
        return Err(Error(format!(
            "{}: cell {}: height {} is not in the description's `heights` ({})",
            desc.path.display(),
            desc.cell,
            height.half_rows,
            listed.join(" ")
        )));
    }
    let slice = Slice::new(t, height);
    let (cols, pin_cols, mut layout, device_count, storage, coupling) = match desc.kind {
        Kind::Circuit => {
            let (pl, pins, layout, storage, coupling) = place_and_route(t, &slice, desc, sizing)?;
            (pl.cols, pins, layout, desc.devices.len(), storage, coupling)
        }
        Kind::Fill(cols) => (cols, vec![], slice.frame(t, cols as Nm * slice.col_pitch), 0, vec![], Coupling::None),
        Kind::Tap(cols) => {
            let mut l = slice.frame(t, cols as Nm * slice.col_pitch);
            bias_straps(t, &slice, &mut l);
            (cols, vec![], l, 0, vec![], Coupling::None)
        }
    };
    let width = cols as Nm * slice.col_pitch;
    let mut pins = Vec::new();
    let (w2, pad2) = (t.wire_width(PIN_METAL as usize), t.via_pad_len(PIN_METAL as usize));
    let pin_rows = slice.pin_rows();
    for (name, col) in desc.pins().zip(&pin_cols) {
        let x = *col as Nm * slice.col_pitch;
        let (y0, y1) = (slice.row_y(pin_rows[0]), slice.row_y(pin_rows[pin_rows.len() - 1]));
        let r = Rect::new(x - w2 / 2, y0 - pad2 / 2, x + w2 / 2, y1 + pad2 / 2);
        layout.add(Lyr::Metal(PIN_METAL), r, Some(name));
        pins.push(Pin { name: name.clone(), metal: PIN_METAL, rect: r });
    }
    // Every rail carries a pin shape and label; the LEF port of VDD and VSS
    // holds all their metal (`write::lef`), so each is one pin.
    let m = slice.rail_width / 2;
    let mut rail_pins = Vec::new();
    for k in 0..=slice.half_rows {
        let (name, y) = (Slice::rail_net(k), k as Nm * slice.half_height);
        let pin = Pin { name: name.into(), metal: 1, rect: Rect::new(0, y - m, width, y + m) };
        if pins.iter().any(|p: &Pin| p.name == name) {
            rail_pins.push(pin);
        } else {
            pins.push(pin);
        }
    }
    let wb = t.wire_width(BIAS_METAL as usize);
    for (name, row) in [(VN, slice.vn_row()), (VP, slice.vp_row())] {
        let y = slice.row_y(row);
        let r = Rect::new(0, y - wb / 2, width, y + wb / 2);
        layout.add(Lyr::Metal(BIAS_METAL), r, Some(name));
        pins.push(Pin { name: name.into(), metal: BIAS_METAL, rect: r });
    }
    for p in pins.iter().chain(&rail_pins) {
        layout.add(Lyr::Pin(p.metal), p.rect, Some(&p.name));
        let (cx, cy) = ((p.rect.x0 + p.rect.x1) / 2, (p.rect.y0 + p.rect.y1) / 2);
        layout.labels.push(Label { metal: p.metal, x: cx, y: cy, text: p.name.clone() });
    }
    Ok(Cell {
        name: height.cell_name(&desc.cell),
        kind: height,
        width,
        height: slice.height,
        layout,
        pins,
        device_count,
        storage,
        coupling_separation: coupling,
        inputs: desc.signals.iter().filter(|s| s.input).flat_map(|s| s.rails()).collect(),
        bias_driven: desc.devices.iter().map(|d| d.drain.clone()).filter(|n| n == VN || n == VP).collect(),
    })
}

/// Place the devices and route every net but the supplies the devices
/// strap to their rails, with the first pin arrangement that routes.
fn place_and_route(
    t: &Tech,
    slice: &Slice,
    desc: &Description,
    sizing: &Sizing,
) -> Result<Routed> {
    let mut unrouted = Vec::new();
    // Bands balanced first, then by stack level (one band: the same).
    for by_level in [false, true].into_iter().take(slice.half_rows) {
        let mut placement = place::place(t, slice, desc, sizing, by_level)?;
        for widen in 0..=MAX_WIDEN_SITES {
            if widen > 0 {
                // Nothing routed at this width: one more site of routing room.
                placement.cols += SITE_COLUMNS;
                placement.pin_choices =
                    place::pin_choices(&desc.pin_groups, &placement.pin_gaps, placement.cols, &placement.devices, &slice.pin_rows());
            }
            // Keep inputs apart too where the cell routes with it at this width.
            for coupling in COUPLING_LEVELS {
                if let Some(done) = try_pins(t, slice, desc, &placement, coupling, &mut unrouted)? {
                    return Ok(done);
                }
            }
        }
    }
    Err(Error(format!("{}: cell {}: could not route net(s) {}", desc.path.display(), desc.cell, unrouted.join(", "))))
}

/// Sites a cell may grow by when its nets do not route at its placed width.
const MAX_WIDEN_SITES: usize = 4;

/// Placement, pin columns, layout, storage rules, and the coupling
/// separations that held ([`separations`]).
type Routed = (Placement, Vec<usize>, Layout, Vec<StorageRule>, Coupling);

/// Route with each pin arrangement in turn; the first that routes is drawn.
fn try_pins(
    t: &Tech,
    slice: &Slice,
    desc: &Description,
    placement: &Placement,
    coupling: Coupling,
    unrouted: &mut Vec<String>,
) -> Result<Option<Routed>> {
    let width = placement.cols as Nm * slice.col_pitch;
    for pin_cols in &placement.pin_choices {
        let problem = routing_problem(t, slice, desc, placement, pin_cols, coupling);
        let routes = match route::route(&problem) {
            Ok(r) => r,
            Err(e) => {
                *unrouted = e.unrouted;
                continue;
            }
        };
        let problems = route::verify(&problem, &routes);
        if !problems.is_empty() {
            return Err(Error(format!("{}: router produced a bad result: {}", desc.path.display(), problems.join("; "))));
        }
        let mut layout = slice.frame(t, width);
        layout.extend(placement.layout());
        draw_routes(t, slice, &problem, &routes, &landings(slice, placement), &mut layout);
        // The router leaves the landings of a storage rail exempt (the
        // devices place them); where a landing's Metal2 then comes nearer
        // the other rail's wiring than the storage rule, this arrangement
        // is refused like one that does not route.
        if let Some((a, b)) = storage_too_close(slice, desc, &layout) {
            *unrouted = vec![format!("{a}/{b} (storage separation)")];
            continue;
        }
        // The view lists the storage nodes only (docs/views.md): the other
        // differential outputs keep their separation in the router, but it
        // is not a rule checked from the GDS.
        let mut storage = Vec::new();
        let is_storage = |rail: &str| desc.storage.iter().any(|s| rail == format!("{s}_P"));
        for (a, b, min) in problem.separations.iter().filter(|(a, _, _)| is_storage(a)) {
            let seed = |net: &str| -> Result<(u8, Nm, Nm)> {
                let r = routes.iter().find(|r| r.name == net).and_then(|r| r.nodes.iter().next());
                let n = r.ok_or_else(|| Error(format!("{}: storage rail {net} has no routed metal", desc.path.display())))?;
                Ok((n.layer + 2, n.col as Nm * slice.col_pitch, n.row as Nm * slice.row_pitch))
            };
            storage.push(StorageRule { rails: [a.clone(), b.clone()], min: *min, seeds: [seed(a)?, seed(b)?] });
        }
        return Ok(Some((placement.clone(), pin_cols.clone(), layout, storage, coupling)));
    }
    Ok(None)
}

/// The first storage node whose two rails' routing metal (Metal2 to
/// Metal4, in the plane, as `scripts/storage_spacing.py` measures them)
/// comes nearer than the storage rule.
fn storage_too_close(slice: &Slice, desc: &Description, lay: &Layout) -> Option<(String, String)> {
    let min = storage_separation(slice) as f64;
    let routing = |net: &str| -> Vec<Rect> {
        lay.shapes
            .iter()
            .filter(|s| matches!(s.layer, Lyr::Metal(2..=4)) && s.net.as_deref() == Some(net))
            .map(|s| s.rect)
            .collect()
    };
    for n in &desc.storage {
        let (a, b) = (format!("{n}_P"), format!("{n}_N"));
        let (ra, rb) = (routing(&a), routing(&b));
        if ra.iter().any(|x| rb.iter().any(|y| x.distance(y) < min)) {
            return Some((a, b));
        }
    }
    None
}

/// Tap cells carry Vn and Vp up to full-height Metal4 straps on their first
/// two columns; taps stacked in a column of rows join them end to end.
fn bias_straps(t: &Tech, slice: &Slice, lay: &mut Layout) {
    let (w, v) = (t.wire_width(BIAS_METAL as usize + 1), t.via(BIAS_METAL as usize).width);
    for (col, (name, row)) in [(1, (VN, slice.vn_row())), (2, (VP, slice.vp_row()))] {
        let x = col as Nm * slice.col_pitch;
        lay.add(Lyr::Metal(BIAS_METAL + 1), Rect::new(x - w / 2, 0, x + w / 2, slice.height), Some(name));
        lay.add(Lyr::Via(BIAS_METAL), Rect::centered(x, slice.row_y(row), v, v), Some(name));
    }
}

/// How far the router keeps inputs apart, strictest first: each level is
/// tried in turn at each width ([`separations`]).
pub const COUPLING_LEVELS: [Coupling; 3] = [Coupling::InputsAndOutputs, Coupling::InputPairs, Coupling::None];

/// Separations beyond the storage nodes and outputs.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Coupling {
    /// The two rails of every input, and every input rail from every output rail.
    InputsAndOutputs,
    /// The two rails of every input.
    InputPairs,
    None,
}

impl Coupling {
    pub fn name(self) -> &'static str {
        match self {
            Coupling::InputsAndOutputs => "inputs and outputs",
            Coupling::InputPairs => "input pairs",
            Coupling::None => "none",
        }
    }
}

/// Pairs of nets the router keeps apart (`route::Problem::separations`):
/// the rails of every storage node (the storage rule) and of every other
/// differential output, always; then as `coupling` says, the two rails of
/// every differential input, and every input rail from every output rail.
/// Rails that switch in opposite directions couple twice (Miller): run side
/// by side along the X8 XOR2, A_N and A_P extracted 19 fF and A_N and Z_P
/// 18 fF, which made it slower than the X4. An input beside an output adds
/// that capacitance to the gate's own feedback.
pub fn separations(slice: &Slice, desc: &Description, coupling: Coupling) -> Vec<(String, String, Nm)> {
    let diff = |input: bool| desc.signals.iter().filter(move |s| s.differential && s.input == input);
    let mut out: Vec<(String, String, Nm)> =
        desc.storage.iter().map(|s| (format!("{s}_P"), format!("{s}_N"), storage_separation(slice))).collect();
    for s in diff(false).filter(|s| !desc.storage.contains(&s.name)) {
        out.push((format!("{}_P", s.name), format!("{}_N", s.name), output_separation(slice)));
    }
    if coupling != Coupling::None {
        for s in diff(true) {
            out.push((format!("{}_P", s.name), format!("{}_N", s.name), output_separation(slice)));
        }
    }
    if coupling == Coupling::InputsAndOutputs {
        let inputs: Vec<String> = desc.signals.iter().filter(|s| s.input).flat_map(|s| s.rails()).collect();
        let outputs: Vec<String> = desc.signals.iter().filter(|s| !s.input).flat_map(|s| s.rails()).collect();
        for i in &inputs {
            for o in &outputs {
                out.push((i.clone(), o.clone(), output_separation(slice)));
            }
        }
    }
    out
}

fn routing_problem(t: &Tech, slice: &Slice, desc: &Description, pl: &Placement, pin_cols: &[usize], coupling: Coupling) -> Problem {
    let (cols, rows) = (pl.cols + 1, slice.rows() + 1);
    let layers = slice.routing_layers();
    let mut blocked = BTreeSet::new();
    for layer in 0..layers as u8 {
        for r in 0..rows {
            blocked.insert(Node::new(layer, 0, r));
            blocked.insert(Node::new(layer, pl.cols, r));
        }
        for c in 0..cols {
            blocked.insert(Node::new(layer, c, 0));
            blocked.insert(Node::new(layer, c, slice.rows()));
        }
    }
    let mut terminals: BTreeMap<String, Vec<Terminal>> = BTreeMap::new();
    for d in &pl.devices {
        for a in &d.access {
            let nodes: Vec<Node> =
                a.cols.iter().filter(|&&c| c > 0 && c < pl.cols).map(|&c| Node::new(0, c, a.row)).collect();
            terminals.entry(a.net.clone()).or_default().push(Terminal { nodes, drawn: false });
        }
    }
    for (name, &col) in desc.pins().zip(pin_cols) {
        let rows = slice.pin_rows();
        let nodes = rows.iter().map(|&r| Node::new(0, col, r)).collect();
        terminals.entry(name.clone()).or_default().push(Terminal { nodes, drawn: true });
        // Metal3 over the middle of the stub stays free, and so do its
        // neighbours along the row (a wire ending there would come nearer a
        // via's landing than the Metal3 space), so a block router can always
        // land a Via2 on the pin from above.
        let mid = rows[rows.len() / 2];
        blocked.extend((col - 1..=col + 1).map(|c| Node::new(1, c, mid)));
    }
    // The bias tracks are drawn in every cell: a terminal of their net where
    // the cell uses it, blocked for every other net where it does not.
    for (name, row) in [(VN, slice.vn_row()), (VP, slice.vp_row())] {
        let nodes: Vec<Node> = (1..pl.cols).map(|c| Node::new(1, c, row)).collect();
        match terminals.get_mut(name) {
            Some(ts) => ts.push(Terminal { nodes, drawn: true }),
            None => blocked.extend(nodes),
        }
    }
    // Supply terminals the devices do not strap to a rail land on a P+
    // guard strip (VSS) or the VDD rail, on any column free of pins; a VDD
    // landing on a strap down from the rail (one kit row) only where the
    // strap keeps the Metal1 space from every device's metal.
    let device_m1: Vec<Rect> = pl.layout().shapes.into_iter().filter(|s| s.layer == Lyr::Metal(1)).map(|s| s.rect).collect();
    let rail_bottom = slice.height - slice.rail_width / 2;
    let strap_clear = |c: usize, r: usize| match slice.vdd_strap(t, c, r) {
        Some(s) => {
            let below_rail = Rect::new(s.x0, s.y0, s.x1, rail_bottom);
            device_m1.iter().all(|d| d.distance(&below_rail) >= t.metal(1).min_space as f64)
        }
        None => true,
    };
    for (name, rows) in [(VSS, slice.vss_rows()), (VDD, slice.vdd_rows())] {
        if let Some(ts) = terminals.get_mut(name) {
            let nodes = (1..pl.cols)
                .filter(|c| !pin_cols.contains(c))
                .flat_map(|c| rows.iter().map(move |&r| (c, r)))
                .filter(|&(c, r)| name == VSS || strap_clear(c, r))
                .map(|(c, r)| Node::new(0, c, r))
                .collect();
            ts.push(Terminal { nodes, drawn: false });
        }
    }
    let nets = terminals.into_iter().map(|(name, terminals)| NetSpec { name, terminals }).collect();
    let (m2, m3, m4) = (node_reach(t, 2), node_reach(t, 3), node_reach(t, 4));
    Problem {
        layers,
        cols,
        rows,
        blocked,
        nets,
        separations: separations(slice, desc, coupling),
        geometry: Geometry {
            col_pitch: slice.col_pitch,
            row_pitch: slice.row_pitch,
            reach: [(m2.0, m2.1), (m3.1, m3.0), (m4.1, m4.0)],
        },
    }
}

/// Half width and half length of the metal a grid node on metal `n` may
/// carry: a via landing, or a lone node stretched to the minimum area.
fn node_reach(t: &Tech, n: usize) -> (Nm, Nm) {
    (t.wire_width(n) / 2, min_len(t, n).max(t.via_pad_len(n)) / 2)
}

/// Shortest wire on metal `n` that meets the minimum area at wire width.
fn min_len(t: &Tech, n: usize) -> Nm {
    let w = t.wire_width(n) as i128;
    t.snap(((t.metal(n).min_area + w - 1) / w) as Nm)
}

/// Where each landing's Via1 sits: the y of the bus at (net, column, row),
/// which may lie off the row's track by up to `Slice::max_offset`.
type Landings = BTreeMap<(String, usize, usize), Nm>;

fn landings(slice: &Slice, pl: &Placement) -> Landings {
    let mut out = Landings::new();
    for a in pl.devices.iter().flat_map(|d| &d.access) {
        for &c in &a.cols {
            out.insert((a.net.clone(), c, a.row), a.y);
        }
    }
    let supplies = slice
        .ptap_ys()
        .into_iter()
        .map(|y| (VSS, y))
        .chain((1..slice.half_rows).step_by(2).map(|k| (VDD, k as Nm * slice.half_height)));
    for (net, y) in supplies {
        for c in 1..pl.cols {
            out.insert((net.to_string(), c, slice.row_of(y)), y);
        }
    }
    out
}

/// Wires are drawn from each net's routed nodes together with the nodes of
/// its drawn terminals, so a wire that ends on a pin stub or a bias track
/// overlaps it instead of stopping short. A Via1 lands on its bus, off the
/// node's track where the bus is, with Metal2 from the node to it.
fn draw_routes(t: &Tech, slice: &Slice, p: &Problem, routes: &[route::NetRoute], at_y: &Landings, lay: &mut Layout) {
    // Runs of consecutive nodes along each layer's direction:
    // (net, layer, track, start, end) in nm along the track.
    let mut runs: Vec<(usize, u8, u16, Nm, Nm)> = Vec::new();
    for (k, (spec, r)) in p.nets.iter().zip(routes).enumerate() {
        if r.nodes.is_empty() {
            continue;
        }
        let mut nodes = r.nodes.clone();
        nodes.extend(spec.terminals.iter().filter(|t| t.drawn).flat_map(|t| t.nodes.iter().copied()));
        for layer in 0..p.layers as u8 {
            let pad = t.via_pad_len(layer as usize + 2);
            let along = if route::vertical(layer) { slice.row_pitch } else { slice.col_pitch };
            let mut by_track: BTreeMap<u16, Vec<u16>> = BTreeMap::new();
            for n in nodes.iter().filter(|n| n.layer == layer) {
                let (track, pos) = if route::vertical(layer) { (n.col, n.row) } else { (n.row, n.col) };
                by_track.entry(track).or_default().push(pos);
            }
            for (track, mut pos) in by_track {
                pos.sort();
                let mut spans: Vec<(u16, u16)> = Vec::new();
                for q in pos {
                    match spans.last_mut() {
                        Some(run) if run.1 + 1 == q => run.1 = q,
                        _ => spans.push((q, q)),
                    }
                }
                runs.extend(spans.into_iter().map(|(a, b)| (k, layer, track, a as Nm * along - pad / 2, b as Nm * along + pad / 2)));
            }
        }
        // A landing off its node's track: Metal2 reaches down or up to it.
        let pad = t.via_pad_len(2);
        for a in &r.access {
            let y = a.row as Nm * slice.row_pitch;
            let yv = at_y.get(&(r.name.clone(), a.col as usize, a.row as usize)).copied().unwrap_or(y);
            if let Some(run) = runs.iter_mut().find(|x| x.0 == k && x.1 == 0 && x.2 == a.col && x.3 <= y && y <= x.4) {
                run.3 = run.3.min(yv - pad / 2);
                run.4 = run.4.max(yv + pad / 2);
            }
        }
    }
    // Runs shorter than the minimum area allows grow along their track, to
    // the side where no other net's wire on the track comes too near.
    for i in 0..runs.len() {
        let (k, layer, track, s0, s1) = runs[i];
        let metal = layer as usize + 2;
        let (min, space) = (min_len(t, metal), t.metal(metal).min_space);
        if s1 - s0 >= min {
            continue;
        }
        let grow = t.snap(min - (s1 - s0));
        let half = t.snap((grow + 1) / 2);
        let clear = |a: Nm, b: Nm| {
            runs.iter().all(|&(k2, l2, t2, o0, o1)| k2 == k || l2 != layer || t2 != track || o1 + space <= a || b + space <= o0)
        };
        let options = [(s0 - half, s1 + half), (s0, s1 + grow), (s0 - grow, s1)];
        let (a, b) = options.into_iter().find(|&(a, b)| clear(a, b)).unwrap_or(options[0]);
        runs[i].3 = a;
        runs[i].4 = b;
    }
    for &(k, layer, track, s0, s1) in &runs {
        let metal = layer as usize + 2;
        let w = t.wire_width(metal);
        let c = track as Nm * if route::vertical(layer) { slice.col_pitch } else { slice.row_pitch };
        let rect = if route::vertical(layer) { Rect::new(c - w / 2, s0, c + w / 2, s1) } else { Rect::new(s0, c - w / 2, s1, c + w / 2) };
        lay.add(Lyr::Metal(metal as u8), rect, Some(routes[k].name.as_str()));
    }
    let at = |c: u16, rw: u16| (c as Nm * slice.col_pitch, rw as Nm * slice.row_pitch);
    for r in routes.iter().filter(|r| !r.nodes.is_empty()) {
        let net = Some(r.name.as_str());
        for (via, set) in [(2, &r.vias), (3, &r.vias_up)] {
            for &(c, rw) in set {
                let (x, y) = at(c, rw);
                let v = t.via(via).width;
                lay.add(Lyr::Via(via as u8), Rect::centered(x, y, v, v), net);
            }
        }
        for a in &r.access {
            let (x, y) = at(a.col, a.row);
            let yv = at_y.get(&(r.name.clone(), a.col as usize, a.row as usize)).copied().unwrap_or(y);
            let v = t.via(1).width;
            lay.add(Lyr::Via(1), Rect::centered(x, yv, v, v), net);
            if let Some(strap) = slice.vdd_strap(t, a.col as usize, a.row as usize).filter(|_| r.name == VDD) {
                lay.add(Lyr::Metal(1), strap, net);
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn xor2() -> Description {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/xor2/mcml_xor2.cell");
        Description::load(&path).unwrap().remove(0)
    }

    #[test]
    fn a_height_the_description_does_not_list_is_refused() {
        let t = Tech::load(&crate::rules::Kit::from_env().unwrap()).unwrap();
        let sizing = Sizing::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tech/sizes.json")).unwrap();
        let mut d = xor2();
        d.heights = vec![crate::slice::HEIGHTS[0]];
        let e = build(&t, &d, &sizing, crate::slice::HEIGHTS[1]).err().expect("refused").0;
        assert!(e.contains("mcml_xor2.cell") && e.contains("height 1 is not in the description's `heights` (2)"), "{e}");
    }

    #[test]
    fn coupling_levels_keep_inputs_apart() {
        let t = Tech::load(&crate::rules::Kit::from_env().unwrap()).unwrap();
        let slice = Slice::new(&t, crate::slice::HEIGHTS[0]);
        let d = xor2();
        let has = |c: Coupling, a: &str, b: &str| separations(&slice, &d, c).iter().any(|(x, y, _)| x == a && y == b);
        // Outputs always; input pairs from the middle level; inputs from
        // outputs only at the strictest.
        for c in COUPLING_LEVELS {
            assert!(has(c, "Z_P", "Z_N"));
        }
        assert!(has(Coupling::InputPairs, "A_P", "A_N") && has(Coupling::InputPairs, "B_P", "B_N"));
        assert!(!has(Coupling::None, "A_P", "A_N"));
        assert!(has(Coupling::InputsAndOutputs, "A_N", "Z_P") && !has(Coupling::InputPairs, "A_N", "Z_P"));
        assert!(separations(&slice, &d, Coupling::InputsAndOutputs).iter().all(|s| s.2 >= slice.row_pitch));
    }
}
