//! Grid router for the nets inside one cell.
//!
//! The grid has two or three routing layers: layer 0 runs vertically
//! (Metal2), layer 1 horizontally (Metal3) and, where a problem has it,
//! layer 2 horizontally too (Metal4, in the slice one kit row high whose
//! Metal3 holds too few free tracks; docs/slice.md); a via joins
//! neighbouring layers at any node. Each layer is used in one direction only, so wires on neighbouring tracks are
//! always one pitch apart, and the track pitch is legal by construction (see
//! [`crate::rules::Tech::derived_pitch`]). The one rule the grid itself must
//! enforce is end-to-end spacing: two nodes next to each other along a
//! track may not belong to different nets, because the metal landing at a
//! node reaches past half the pitch.
//!
//! A net is a list of terminals. A terminal is either already drawn (a pin
//! stub, a bias track: all its nodes are occupied from the start) or a set of
//! candidate access points (Via1 landings on a device's Metal1 bus), of which
//! the router picks one. Nets are routed one after another as Steiner-like
//! trees grown by Dijkstra searches; when a net fails, it is moved to the
//! front and everything is routed again. A net that still fails is reported
//! by name.
//!
//! Pairs of nets can be given a minimum separation (latch storage nodes):
//! a wire node of one net is never placed where its footprint would come
//! nearer than that distance to a wire node of the other. Exempt are the
//! nodes whose places the cell fixes, not the router: drawn terminals (pin
//! stubs) and terminal landings (the Via1 onto a device's bus or gate pad,
//! where the device itself already brings the two nets close). Where the
//! drawn terminals of the two nets keep the separation themselves (the pins
//! of a storage node, which the cell places apart), a wire keeps it from
//! the other net's drawn terminals too, so the whole of both nets does.

use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap, HashMap};

use crate::geom::Rect;
use crate::rules::Nm;

/// Routing layer: 0 is vertical, 1 and 2 are horizontal.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Node {
    pub layer: u8,
    pub col: u16,
    pub row: u16,
}

impl Node {
    pub fn new(layer: u8, col: usize, row: usize) -> Node {
        Node { layer, col: col as u16, row: row as u16 }
    }
}

#[derive(Clone, Debug)]
pub struct Terminal {
    pub nodes: Vec<Node>,
    /// Drawn terminals already own all their nodes; the others are
    /// candidates of which one is chosen.
    pub drawn: bool,
}

#[derive(Clone, Debug)]
pub struct NetSpec {
    pub name: String,
    pub terminals: Vec<Terminal>,
}

/// Physical size of the grid, used only for separation distances.
#[derive(Clone, Copy, Debug)]
pub struct Geometry {
    pub col_pitch: Nm,
    pub row_pitch: Nm,
    /// Half extents (x, y) of the metal a node may carry, per layer,
    /// including any end extension the writer may add.
    pub reach: [(Nm, Nm); MAX_LAYERS],
}

/// Most routing layers a problem may have (Metal2 to Metal4).
pub const MAX_LAYERS: usize = 3;

/// Does `layer` run vertically (along a column)?
pub fn vertical(layer: u8) -> bool {
    layer == 0
}

impl Geometry {
    pub fn footprint(&self, n: Node) -> Rect {
        let (hx, hy) = self.reach[n.layer as usize];
        let (x, y) = (n.col as Nm * self.col_pitch, n.row as Nm * self.row_pitch);
        Rect::new(x - hx, y - hy, x + hx, y + hy)
    }
}

#[derive(Clone, Debug)]
pub struct Problem {
    /// Routing layers in use, 2 or [`MAX_LAYERS`].
    pub layers: usize,
    pub cols: usize,
    pub rows: usize,
    /// Nodes no net may use.
    pub blocked: BTreeSet<Node>,
    pub nets: Vec<NetSpec>,
    /// (net a, net b, minimum distance in nm between their routed metal).
    pub separations: Vec<(String, String, Nm)>,
    pub geometry: Geometry,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct NetRoute {
    pub name: String,
    /// Nodes this route added (not those of drawn terminals).
    pub nodes: BTreeSet<Node>,
    /// Layer-0 to layer-1 vias, at (col, row).
    pub vias: BTreeSet<(u16, u16)>,
    /// Layer-1 to layer-2 vias, at (col, row).
    pub vias_up: BTreeSet<(u16, u16)>,
    /// The chosen access point of each candidate terminal, in terminal order
    /// (drawn terminals are skipped).
    pub access: Vec<Node>,
}

#[derive(Debug)]
pub struct RouteError {
    pub unrouted: Vec<String>,
}

const STEP_COST: u32 = 2;
const VIA_COST: u32 = 5;
/// Discourages running over the access point of a terminal not yet routed.
const ACCESS_PENALTY: u32 = 8;
/// Rip-up-and-reroute rounds, each with the first failed net moved to the
/// front, before a routing is given up (the caller may then try other pin
/// places or a wider cell).
const MAX_REORDERS: usize = 10;
/// Discourages running close to the terminals of a net to keep away from.
const CROWD_PENALTY: u32 = 6;
/// Terminals with this many candidates or fewer get them reserved, so that
/// no other net can wall them in before their own net is routed.
const RESERVE_BELOW: usize = 2;

const NONE: u32 = u32::MAX;

/// Router state over a dense node index, so that the inner loop does no hashing.
struct State<'p> {
    p: &'p Problem,
    owner: Vec<u32>,
    blocked: Vec<bool>,
    /// Nodes of drawn terminals and chosen landings, exempt from separation.
    exempt: Vec<bool>,
    reserved: Vec<u32>,
    pending_access: Vec<u32>,
    /// For each net, the nets it must keep its distance from, with the distance.
    keep_away: Vec<Vec<(usize, Nm)>>,
    /// For each net, how many wire nodes of nets it must keep away from are
    /// too close to each node: usable only at zero.
    too_close: Vec<Vec<u16>>,
    /// For each net, nodes near the terminals of the nets it must keep away
    /// from: costly, so that the first of two separated nets routed does not
    /// wall in the other's terminals.
    crowd: Vec<Vec<bool>>,
}

impl<'p> State<'p> {
    fn new(p: &'p Problem) -> State<'p> {
        let size = p.layers * p.cols * p.rows;
        let index: BTreeMap<&str, usize> = p.nets.iter().enumerate().map(|(i, n)| (n.name.as_str(), i)).collect();
        let mut keep_away = vec![Vec::new(); p.nets.len()];
        for (a, b, d) in &p.separations {
            if let (Some(&i), Some(&j)) = (index.get(a.as_str()), index.get(b.as_str())) {
                keep_away[i].push((j, *d));
                keep_away[j].push((i, *d));
            }
        }
        let mut s = State {
            p,
            owner: vec![NONE; size],
            blocked: vec![false; size],
            exempt: vec![false; size],
            reserved: vec![NONE; size],
            pending_access: vec![NONE; size],
            too_close: keep_away.iter().map(|k| if k.is_empty() { vec![] } else { vec![0; size] }).collect(),
            crowd: keep_away.iter().map(|k| if k.is_empty() { vec![] } else { vec![false; size] }).collect(),
            keep_away,
        };
        for n in &p.blocked {
            if (n.col as usize) < p.cols && (n.row as usize) < p.rows {
                let i = s.idx(*n);
                s.blocked[i] = true;
            }
        }
        for k in 0..p.nets.len() {
            for &(j, d) in &s.keep_away[k].clone() {
                for n in p.nets[j].terminals.iter().flat_map(|t| &t.nodes) {
                    for m in s.within(*n, d) {
                        let i = s.idx(m);
                        s.crowd[k][i] = true;
                    }
                }
            }
        }
        for (k, j, d) in drawn_apart(p) {
            for n in drawn_nodes(&p.nets[k]) {
                for m in s.within(n, d) {
                    let i = s.idx(m);
                    s.too_close[j][i] += 1;
                }
            }
        }
        for (k, net) in p.nets.iter().enumerate() {
            for t in &net.terminals {
                for n in &t.nodes {
                    let i = s.idx(*n);
                    if t.drawn {
                        s.owner[i] = k as u32;
                        s.exempt[i] = true;
                    } else {
                        s.pending_access[i] = k as u32;
                        if t.nodes.len() <= RESERVE_BELOW {
                            let near: Vec<Node> = std::iter::once(*n).chain(s.track_neighbours(*n)).collect();
                            for m in near {
                                let j = s.idx(m);
                                s.reserved[j] = k as u32;
                            }
                        }
                    }
                }
            }
        }
        s
    }

    fn idx(&self, n: Node) -> usize {
        (n.layer as usize * self.p.cols + n.col as usize) * self.p.rows + n.row as usize
    }

    fn in_grid(&self, layer: u8, col: i64, row: i64) -> Option<Node> {
        ((layer as usize) < self.p.layers && col >= 0 && row >= 0 && (col as usize) < self.p.cols && (row as usize) < self.p.rows)
            .then(|| Node::new(layer, col as usize, row as usize))
    }

    fn track_neighbours(&self, n: Node) -> impl Iterator<Item = Node> + '_ {
        let (c, r) = (n.col as i64, n.row as i64);
        let d: [(i64, i64); 2] = if vertical(n.layer) { [(0, -1), (0, 1)] } else { [(-1, 0), (1, 0)] };
        d.into_iter().filter_map(move |(dc, dr)| self.in_grid(n.layer, c + dc, r + dr))
    }

    /// Nodes on any layer whose footprint comes nearer than `d` to that of `n`.
    fn within(&self, n: Node, d: Nm) -> Vec<Node> {
        let g = &self.p.geometry;
        let fp = g.footprint(n);
        let reach = d + 2 * g.reach.iter().map(|r| r.0.max(r.1)).max().unwrap_or(0);
        let (dc, dr) = (reach / g.col_pitch + 1, reach / g.row_pitch + 1);
        let mut out = Vec::new();
        for layer in 0..self.p.layers as u8 {
            for c in (n.col as i64 - dc)..=(n.col as i64 + dc) {
                for r in (n.row as i64 - dr)..=(n.row as i64 + dr) {
                    if let Some(m) = self.in_grid(layer, c, r) {
                        if fp.distance(&g.footprint(m)) < d as f64 {
                            out.push(m);
                        }
                    }
                }
            }
        }
        out
    }

    /// May net `k` use node `n`? A `landing` is a node that would become a
    /// terminal's access point, exempt from separation.
    fn usable(&self, n: Node, k: usize, landing: bool) -> bool {
        let i = self.idx(n);
        let free_or_mine = |o: u32| o == NONE || o == k as u32;
        if self.blocked[i] || !free_or_mine(self.owner[i]) || !free_or_mine(self.reserved[i]) {
            return false;
        }
        if !self.track_neighbours(n).all(|m| free_or_mine(self.owner[self.idx(m)])) {
            return false;
        }
        landing || self.exempt[i] || self.too_close[k].is_empty() || self.too_close[k][i] == 0
    }

    /// Give node `n` to net `k`; a wire node makes its surroundings too close
    /// for the nets that must keep away from `k`.
    fn claim(&mut self, n: Node, k: usize) {
        let i = self.idx(n);
        if self.owner[i] == k as u32 {
            return;
        }
        self.owner[i] = k as u32;
        if self.exempt[i] {
            return;
        }
        for (j, d) in self.keep_away[k].clone() {
            for m in self.within(n, d) {
                let mi = self.idx(m);
                self.too_close[j][mi] += 1;
            }
        }
    }

    /// Grow net `k` terminal by terminal. Returns None if some terminal cannot be reached.
    fn route_net(&mut self, k: usize) -> Option<NetRoute> {
        let net = &self.p.nets[k];
        let mut route = NetRoute { name: net.name.clone(), ..Default::default() };
        let mut connected = vec![false; net.terminals.len()];
        let mut chosen: Vec<Option<Node>> = vec![None; net.terminals.len()];
        let mut tree: BTreeSet<Node> = BTreeSet::new();
        // Start from a drawn terminal if there is one, else from the terminal
        // with the fewest candidates.
        let first = (0..net.terminals.len())
            .min_by_key(|&i| (!net.terminals[i].drawn, net.terminals[i].nodes.len()))
            .expect("nets have terminals");
        let t0 = &net.terminals[first];
        if t0.drawn {
            tree.extend(t0.nodes.iter().copied());
            connected[first] = true;
        }
        while connected.iter().any(|c| !c) {
            let sources: Vec<Node> = if tree.is_empty() {
                t0.nodes.iter().copied().filter(|n| self.usable(*n, k, true)).collect()
            } else {
                tree.iter().copied().collect()
            };
            let mut targets: HashMap<Node, Vec<usize>> = HashMap::new();
            for (i, t) in net.terminals.iter().enumerate() {
                if !connected[i] && (i != first || t0.drawn) {
                    for n in &t.nodes {
                        targets.entry(*n).or_default().push(i);
                    }
                }
            }
            let Some(path) = self.search(k, &sources, &targets) else {
                if std::env::var_os("PEMSYN_DEBUG_ROUTE").is_some() {
                    let open: Vec<_> = (0..connected.len()).filter(|&i| !connected[i]).map(|i| &net.terminals[i].nodes).collect();
                    eprintln!("route: {} stuck; tree {:?}; open terminals {:?}", net.name, tree, open);
                }
                return None;
            };
            if tree.is_empty() {
                connected[first] = true;
                chosen[first] = Some(path[0]);
                let i = self.idx(path[0]);
                self.exempt[i] = true;
            }
            let end = *path.last().unwrap();
            for &i in &targets[&end] {
                connected[i] = true;
                if !net.terminals[i].drawn {
                    chosen[i] = Some(end);
                    let e = self.idx(end);
                    self.exempt[e] = true;
                }
            }
            for w in path.windows(2) {
                match w[0].layer.min(w[1].layer) {
                    _ if w[0].layer == w[1].layer => {}
                    0 => _ = route.vias.insert((w[0].col, w[0].row)),
                    _ => _ = route.vias_up.insert((w[0].col, w[0].row)),
                }
            }
            for n in path {
                let drawn_here = net.terminals.iter().any(|t| t.drawn && t.nodes.contains(&n));
                if !drawn_here {
                    route.nodes.insert(n);
                }
                self.claim(n, k);
                tree.insert(n);
            }
        }
        for (i, t) in net.terminals.iter().enumerate() {
            if !t.drawn {
                route.access.push(chosen[i].expect("connected terminals have an access point"));
            }
        }
        for n in net.terminals.iter().filter(|t| !t.drawn).flat_map(|t| &t.nodes) {
            let i = self.idx(*n);
            self.pending_access[i] = NONE;
        }
        Some(route)
    }

    fn search(&self, k: usize, sources: &[Node], targets: &HashMap<Node, Vec<usize>>) -> Option<Vec<Node>> {
        let size = self.owner.len();
        let mut is_target = vec![false; size];
        for n in targets.keys() {
            is_target[self.idx(*n)] = true;
        }
        let mut dist = vec![u32::MAX; size];
        let mut prev: Vec<Option<Node>> = vec![None; size];
        // A*: no step costs less than STEP_COST, so the grid distance to the
        // targets' bounding box never overestimates.
        let (c0, c1) = targets.keys().fold((u16::MAX, 0), |(a, b), n| (a.min(n.col), b.max(n.col)));
        let (r0, r1) = targets.keys().fold((u16::MAX, 0), |(a, b), n| (a.min(n.row), b.max(n.row)));
        let h = |n: Node| -> u32 {
            let dc = c0.saturating_sub(n.col) + n.col.saturating_sub(c1);
            let dr = r0.saturating_sub(n.row) + n.row.saturating_sub(r1);
            STEP_COST * (dc as u32 + dr as u32)
        };
        let mut heap = BinaryHeap::new();
        for &s in sources {
            dist[self.idx(s)] = 0;
            heap.push(Reverse((h(s), s)));
        }
        while let Some(Reverse((f, n))) = heap.pop() {
            let d = dist[self.idx(n)];
            if f > d + h(n) {
                continue;
            }
            if is_target[self.idx(n)] {
                let mut path = vec![n];
                let mut cur = n;
                while let Some(p) = prev[self.idx(cur)] {
                    path.push(p);
                    cur = p;
                }
                path.reverse();
                return Some(path);
            }
            let vias = [n.layer.checked_sub(1), Some(n.layer + 1).filter(|&l| (l as usize) < self.p.layers)];
            let vias = vias.into_iter().flatten().map(|l| (Node { layer: l, ..n }, VIA_COST));
            let steps = self.track_neighbours(n).map(|m| (m, STEP_COST)).chain(vias);
            for (m, c) in steps {
                let mi = self.idx(m);
                if !self.usable(m, k, is_target[mi]) {
                    continue;
                }
                let mut penalty = match self.pending_access[mi] {
                    o if o != NONE && o != k as u32 => ACCESS_PENALTY,
                    _ => 0,
                };
                if !self.crowd[k].is_empty() && self.crowd[k][mi] {
                    penalty += CROWD_PENALTY;
                }
                let nd = d + c + penalty;
                if nd < dist[mi] {
                    dist[mi] = nd;
                    prev[mi] = Some(n);
                    heap.push(Reverse((nd + h(m), m)));
                }
            }
        }
        None
    }
}

/// Nodes of a net's drawn terminals.
fn drawn_nodes(net: &NetSpec) -> impl Iterator<Item = Node> + '_ {
    net.terminals.iter().filter(|t| t.drawn).flat_map(|t| t.nodes.iter().copied())
}

/// Separated nets (k, j, distance) in both orders, by index, whose drawn
/// terminals both exist and keep the distance from each other: the wires
/// of j must then keep it from the drawn terminals of k as well.
fn drawn_apart(p: &Problem) -> Vec<(usize, usize, Nm)> {
    let g = &p.geometry;
    let mut out = Vec::new();
    for (a, b, d) in &p.separations {
        let ia = p.nets.iter().position(|n| &n.name == a);
        let ib = p.nets.iter().position(|n| &n.name == b);
        let (Some(ia), Some(ib)) = (ia, ib) else { continue };
        let (na, nb): (Vec<Node>, Vec<Node>) = (drawn_nodes(&p.nets[ia]).collect(), drawn_nodes(&p.nets[ib]).collect());
        let apart = na.iter().all(|x| nb.iter().all(|y| g.footprint(*x).distance(&g.footprint(*y)) >= *d as f64));
        if !na.is_empty() && !nb.is_empty() && apart {
            out.push((ia, ib, *d));
            out.push((ib, ia, *d));
        }
    }
    out
}

/// Route every net, or report the ones that could not be routed.
pub fn route(p: &Problem) -> Result<Vec<NetRoute>, RouteError> {
    // Hard nets first: many terminals, then few access candidates.
    let mut order: Vec<usize> = (0..p.nets.len()).collect();
    order.sort_by_key(|&k| {
        let n = &p.nets[k];
        let fewest = n.terminals.iter().map(|t| t.nodes.len()).min().unwrap_or(0);
        (Reverse(n.terminals.len()), fewest, n.name.clone())
    });
    let mut best_failure: Option<Vec<String>> = None;
    for _attempt in 0..=MAX_REORDERS.min(2 * p.nets.len()) {
        let mut s = State::new(p);
        let mut routes = vec![None; p.nets.len()];
        let mut failed = Vec::new();
        for &k in &order {
            if p.nets[k].terminals.len() < 2 {
                // Nothing to join; a lone candidate terminal keeps its first access point.
                let access = p.nets[k].terminals.iter().filter(|t| !t.drawn).map(|t| t.nodes[0]).collect();
                routes[k] = Some(NetRoute { name: p.nets[k].name.clone(), access, ..Default::default() });
                continue;
            }
            match s.route_net(k) {
                Some(r) => routes[k] = Some(r),
                None => failed.push(k),
            }
        }
        if failed.is_empty() {
            return Ok(routes.into_iter().map(|r| r.unwrap()).collect());
        }
        let names: Vec<String> = failed.iter().map(|&k| p.nets[k].name.clone()).collect();
        if best_failure.as_ref().is_none_or(|b| names.len() < b.len()) {
            best_failure = Some(names);
        }
        // Rip up everything and give the first failed net priority.
        let f = failed[0];
        order.retain(|&k| k != f);
        order.insert(0, f);
    }
    Err(RouteError { unrouted: best_failure.unwrap_or_default() })
}

/// Check a routed result on the symbolic grid: every net connected, no node
/// shared, no end-to-end conflict, separations kept. Returns the problems found.
pub fn verify(p: &Problem, routes: &[NetRoute]) -> Vec<String> {
    let mut problems = Vec::new();
    let mut owner: HashMap<Node, usize> = HashMap::new();
    let mut claim = |n: Node, k: usize, problems: &mut Vec<String>| {
        if let Some(&o) = owner.get(&n) {
            if o != k {
                problems.push(format!("{:?} used by {} and {}", n, p.nets[o].name, p.nets[k].name));
            }
        }
        owner.insert(n, k);
    };
    let mut all: Vec<BTreeSet<Node>> = Vec::new();
    let mut routed: Vec<BTreeSet<Node>> = Vec::new();
    for (k, (net, r)) in p.nets.iter().zip(routes).enumerate() {
        let mut nodes: BTreeSet<Node> = r.nodes.clone();
        for t in net.terminals.iter().filter(|t| t.drawn) {
            nodes.extend(t.nodes.iter().copied());
        }
        for a in &r.access {
            nodes.insert(*a);
        }
        let mut fixed: BTreeSet<Node> = net.terminals.iter().filter(|t| t.drawn).flat_map(|t| t.nodes.iter().copied()).collect();
        fixed.extend(r.access.iter().copied());
        routed.push(nodes.difference(&fixed).copied().collect());
        for n in &nodes {
            claim(*n, k, &mut problems);
            if p.blocked.contains(n) {
                problems.push(format!("{} uses blocked node {:?}", net.name, n));
            }
        }
        all.push(nodes);
    }
    for (k, (net, r)) in p.nets.iter().zip(routes).enumerate() {
        let nodes = &all[k];
        // Connectivity through track steps within a net's nodes and its vias.
        let linked = |a: Node, b: Node| -> bool {
            if a.layer == b.layer {
                let along = if vertical(a.layer) {
                    a.col == b.col && a.row.abs_diff(b.row) == 1
                } else {
                    a.row == b.row && a.col.abs_diff(b.col) == 1
                };
                along
            } else {
                let vias = if a.layer.min(b.layer) == 0 { &r.vias } else { &r.vias_up };
                a.col == b.col && a.row == b.row && a.layer.abs_diff(b.layer) == 1 && vias.contains(&(a.col, a.row))
            }
        };
        let Some(&start) = nodes.iter().next() else { continue };
        let mut seen = BTreeSet::from([start]);
        let mut stack = vec![start];
        while let Some(a) = stack.pop() {
            let (c, rw) = (a.col as i32, a.row as i32);
            let near = [(a.layer, c, rw - 1), (a.layer, c, rw + 1), (a.layer, c - 1, rw), (a.layer, c + 1, rw), (a.layer.wrapping_sub(1), c, rw), (a.layer + 1, c, rw)];
            for (l, c, rw) in near {
                if c < 0 || rw < 0 || l as usize >= MAX_LAYERS {
                    continue;
                }
                let b = Node { layer: l, col: c as u16, row: rw as u16 };
                if nodes.contains(&b) && !seen.contains(&b) && linked(a, b) {
                    seen.insert(b);
                    stack.push(b);
                }
            }
        }
        let mut access = r.access.iter();
        for (i, t) in net.terminals.iter().enumerate() {
            let reached = if t.drawn {
                t.nodes.iter().any(|n| seen.contains(n))
            } else {
                match access.next() {
                    Some(a) => t.nodes.contains(a) && seen.contains(a),
                    None => false,
                }
            };
            if !reached {
                problems.push(format!("net {} terminal {i} is open", net.name));
            }
        }
        for n in nodes {
            for (dc, dr) in if vertical(n.layer) { [(0i32, 1i32)] } else { [(1, 0)] } {
                let m = Node { layer: n.layer, col: (n.col as i32 + dc) as u16, row: (n.row as i32 + dr) as u16 };
                if let Some(&o) = owner.get(&m) {
                    if o != k {
                        problems.push(format!("{} at {:?} abuts {} at {:?}", net.name, n, p.nets[o].name, m));
                    }
                }
            }
        }
    }
    let apart = drawn_apart(p);
    for (a, b, d) in &p.separations {
        let ia = p.nets.iter().position(|n| &n.name == a);
        let ib = p.nets.iter().position(|n| &n.name == b);
        if let (Some(ia), Some(ib)) = (ia, ib) {
            // Wires against wires; and against the other net's drawn
            // terminals where the two nets' drawn terminals keep the
            // distance themselves.
            let drawn_too = apart.iter().any(|&(k, j, _)| k == ia && j == ib);
            let with_drawn = |i: usize| -> BTreeSet<Node> {
                let mut n = routed[i].clone();
                if drawn_too {
                    n.extend(drawn_nodes(&p.nets[i]));
                }
                n
            };
            let (xa, xb) = (with_drawn(ia), with_drawn(ib));
            for x in &xa {
                for y in &xb {
                    if !routed[ia].contains(x) && !routed[ib].contains(y) {
                        continue; // two drawn terminals: the cell placed them
                    }
                    let g = &p.geometry;
                    let dist = g.footprint(*x).distance(&g.footprint(*y));
                    if dist < *d as f64 {
                        problems.push(format!("{a} and {b} are {dist:.0} nm apart at {x:?}/{y:?}, below {d} nm"));
                    }
                }
            }
        }
    }
    problems
}

#[cfg(test)]
mod tests {
    use super::*;
    use proptest::prelude::*;

    fn geometry() -> Geometry {
        Geometry { col_pitch: 480, row_pitch: 420, reach: [(100, 360), (360, 100), (360, 100)] }
    }

    fn cand(nodes: &[(usize, usize)]) -> Terminal {
        Terminal { nodes: nodes.iter().map(|&(c, r)| Node::new(0, c, r)).collect(), drawn: false }
    }

    fn problem(nets: Vec<NetSpec>) -> Problem {
        Problem { layers: 2, cols: 12, rows: 10, blocked: BTreeSet::new(), nets, separations: vec![], geometry: geometry() }
    }

    #[test]
    fn routes_two_crossing_nets() {
        let p = problem(vec![
            NetSpec { name: "A".into(), terminals: vec![cand(&[(1, 1)]), cand(&[(8, 8)])] },
            NetSpec { name: "B".into(), terminals: vec![cand(&[(8, 1)]), cand(&[(1, 8)])] },
        ]);
        let r = route(&p).expect("routable");
        assert_eq!(verify(&p, &r), Vec::<String>::new());
    }

    #[test]
    fn reports_unroutable_net_by_name() {
        // Terminal of B is walled in by blocked nodes on both layers.
        let mut p = problem(vec![NetSpec { name: "B".into(), terminals: vec![cand(&[(5, 5)]), cand(&[(1, 1)])] }]);
        for l in 0..2 {
            for (c, r) in [(5, 4), (5, 6), (4, 5), (6, 5)] {
                p.blocked.insert(Node::new(l, c, r));
            }
            p.blocked.insert(Node::new(1, 5, 5));
        }
        let e = route(&p).unwrap_err();
        assert_eq!(e.unrouted, vec!["B".to_string()]);
    }

    #[test]
    fn honours_separation_between_chosen_nets() {
        let nets = vec![
            NetSpec { name: "Q_P".into(), terminals: vec![cand(&[(2, 1)]), cand(&[(2, 8)])] },
            NetSpec { name: "Q_N".into(), terminals: vec![cand(&[(5, 1)]), cand(&[(5, 8)])] },
        ];
        let mut p = problem(nets);
        // Unconstrained, the two nets sit three tracks (1440 nm) apart.
        let free = route(&p).unwrap();
        assert!(verify(&p, &free).is_empty());
        // Ask for more than the straight routes give: the router must bend away.
        p.separations = vec![("Q_P".into(), "Q_N".into(), 1200)];
        p.nets[1].terminals = vec![cand(&[(4, 1), (5, 1), (6, 1), (7, 1), (8, 1)]), cand(&[(8, 8), (9, 8)])];
        let sep = route(&p).expect("routable with separation");
        assert!(verify(&p, &sep).is_empty(), "{:?}", verify(&p, &sep));
        // And verify catches a violation when separation is asked of the free result.
        let mut tight = problem(vec![
            NetSpec { name: "Q_P".into(), terminals: vec![cand(&[(2, 1)]), cand(&[(2, 8)])] },
            NetSpec { name: "Q_N".into(), terminals: vec![cand(&[(3, 1)]), cand(&[(3, 8)])] },
        ]);
        let r = route(&tight).unwrap();
        tight.separations = vec![("Q_P".into(), "Q_N".into(), 1200)];
        assert!(!verify(&tight, &r).is_empty());
    }

    #[test]
    fn wires_keep_away_from_drawn_terminals_placed_apart() {
        let pin = |c: usize| Terminal { nodes: (3..=20).map(|r| Node::new(0, c, r)).collect(), drawn: true };
        // Q_P's pin on column 4, Q_N's on column 6, rows 3-20: 760 nm apart,
        // more than the 420 nm asked. The shortest way from Q_P's pin to
        // (8, 12) crosses over Q_N's pin on the other layer; kept away, Q_P
        // must go round it.
        let mut p = problem(vec![
            NetSpec { name: "Q_P".into(), terminals: vec![pin(4), cand(&[(8, 12)])] },
            NetSpec { name: "Q_N".into(), terminals: vec![pin(6), cand(&[(6, 1)])] },
        ]);
        p.rows = 26;
        p.separations = vec![("Q_P".into(), "Q_N".into(), 420)];
        let r = route(&p).expect("routable");
        assert!(verify(&p, &r).is_empty(), "{:?}", verify(&p, &r));
        let g = p.geometry;
        for x in &r[0].nodes {
            for y in (3..=20).map(|row| Node::new(0, 6, row)) {
                assert!(g.footprint(*x).distance(&g.footprint(y)) >= 420.0, "{x:?} near Q_N's pin");
            }
        }
        // verify catches the shortest way, over the pin.
        let mut over = r.clone();
        over[0].nodes = (4..=8).map(|c| Node::new(1, c, 12)).chain([Node::new(0, 8, 12)]).collect();
        over[0].vias = BTreeSet::from([(4, 12), (8, 12)]);
        assert!(verify(&p, &over).iter().any(|e| e.contains("below 420")), "{:?}", verify(&p, &over));
        // Pins closer than the separation (adjacent output pins) stay exempt.
        p.nets[1].terminals[0] = pin(5);
        p.nets[0].terminals[1] = cand(&[(2, 22)]);
        let r = route(&p).expect("routable beside adjacent pins");
        assert!(verify(&p, &r).is_empty(), "{:?}", verify(&p, &r));
    }

    #[test]
    fn drawn_terminal_joins_by_any_node() {
        let bias: Vec<Node> = (0..12).map(|c| Node::new(1, c, 2)).collect();
        let p = problem(vec![NetSpec {
            name: "VN".into(),
            terminals: vec![Terminal { nodes: bias, drawn: true }, cand(&[(4, 7)])],
        }]);
        let r = route(&p).unwrap();
        assert!(verify(&p, &r).is_empty());
        assert_eq!(r[0].vias.len(), 1);
    }

    /// The two rails of an input, from adjacent pins to their gates near
    /// the far end of the cell: unconstrained, the shortest routes run
    /// on neighbouring tracks the whole way (the X8 XOR2's 19 fF); kept one
    /// track apart, no wire of one comes nearer than that to a wire of the
    /// other anywhere.
    #[test]
    fn input_rails_do_not_run_side_by_side() {
        let pin = |c: usize| Terminal { nodes: (3..=5).map(|r| Node::new(0, c, r)).collect(), drawn: true };
        let mut p = problem(vec![
            NetSpec { name: "A_P".into(), terminals: vec![pin(1), cand(&[(9, 8)])] },
            NetSpec { name: "A_N".into(), terminals: vec![pin(2), cand(&[(12, 8)])] },
        ]);
        p.cols = 14;
        let g = p.geometry;
        let closest = |r: &[NetRoute]| {
            let mut d = f64::MAX;
            for x in &r[0].nodes {
                for y in &r[1].nodes {
                    d = d.min(g.footprint(*x).distance(&g.footprint(*y)));
                }
            }
            d
        };
        let free = route(&p).unwrap();
        assert!(closest(&free) < 420.0, "the unconstrained routes should run side by side: {}", closest(&free));
        p.separations = vec![("A_P".into(), "A_N".into(), 420)];
        let kept = route(&p).expect("routable apart");
        assert!(verify(&p, &kept).is_empty(), "{:?}", verify(&p, &kept));
        // Landings on the gates are exempt (the devices place them); every
        // other wire node keeps the distance.
        let wires = |r: &NetRoute| r.nodes.iter().filter(|n| !r.access.contains(n)).copied().collect::<Vec<_>>();
        for x in wires(&kept[0]) {
            for y in wires(&kept[1]) {
                assert!(g.footprint(x).distance(&g.footprint(y)) >= 420.0, "{x:?} {y:?}");
            }
        }
    }

    proptest! {
        #![proptest_config(ProptestConfig::with_cases(200))]
        /// Whatever the pins and obstacles, a routed result is never open,
        /// never shorted and never breaks the end-to-end rule; a failure names nets.
        #[test]
        fn routed_results_are_open_and_short_free(
            pins in proptest::collection::vec((1usize..11, 1usize..9, 1usize..11, 1usize..9), 1..6),
            obstacles in proptest::collection::vec((0u8..2, 0usize..12, 0usize..10), 0..15),
        ) {
            let mut used = BTreeSet::new();
            let mut nets = Vec::new();
            for (i, (c0, r0, c1, r1)) in pins.iter().enumerate() {
                if !used.insert((*c0, *r0)) || !used.insert((*c1, *r1)) { continue; }
                nets.push(NetSpec { name: format!("n{i}"), terminals: vec![cand(&[(*c0, *r0)]), cand(&[(*c1, *r1)])] });
            }
            let mut p = problem(nets);
            for (l, c, r) in obstacles {
                if !used.contains(&(c, r)) { p.blocked.insert(Node::new(l, c, r)); }
            }
            match route(&p) {
                Ok(r) => prop_assert!(verify(&p, &r).is_empty(), "{:?}", verify(&p, &r)),
                Err(e) => {
                    prop_assert!(!e.unrouted.is_empty());
                    for n in &e.unrouted { prop_assert!(p.nets.iter().any(|x| &x.name == n)); }
                }
            }
        }
    }

    /// Separation between two chosen nets holds in every routed result, and
    /// the router finds most results: every pin position of one rail against
    /// every other of the other on a coarse grid, at the library's separation
    /// (one track) and at three times it.
    #[test]
    fn separation_is_honoured() {
        let spots: Vec<(usize, usize)> = (1..11).step_by(3).flat_map(|c| (1..9).step_by(2).map(move |r| (c, r))).collect();
        // The shares routed today (198 and 137 of 240) less a margin: a router
        // that gives up more often than this has regressed.
        for (d, want) in [(420, 0.8), (1260, 0.5)] {
            let (mut tried, mut routed) = (0, 0);
            for &a in &spots {
                for &b in spots.iter().filter(|&&b| b != a) {
                    let mut p = problem(vec![
                        NetSpec { name: "Q_P".into(), terminals: vec![cand(&[a]), cand(&[(1, 1), (1, 2)])] },
                        NetSpec { name: "Q_N".into(), terminals: vec![cand(&[b]), cand(&[(10, 8), (10, 7)])] },
                    ]);
                    p.separations = vec![("Q_P".into(), "Q_N".into(), d)];
                    tried += 1;
                    if let Ok(r) = route(&p) {
                        routed += 1;
                        assert!(verify(&p, &r).is_empty(), "{a:?} {b:?} {d}: {:?}", verify(&p, &r));
                    }
                }
            }
            assert!(routed as f64 >= want * tried as f64, "separation {d} nm: only {routed} of {tried} routed");
        }
    }
}
