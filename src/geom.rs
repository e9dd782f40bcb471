//! Rectangles on named kit layers, and the small spacing check the placer
//! uses to slide devices apart until the kit's rules hold between them.

use crate::rules::{Nm, Tech};

/// The layers pemsyn draws, plus marker layers that exist only for the
/// placer's spacing check and are never written.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Lyr {
    Activ,
    GatPoly,
    Cont,
    PSd,
    NWell,
    SalBlock,
    ExtBlock,
    /// Marker of a poly resistor's body.
    PolyRes,
    /// Metal `n` drawing (1-based).
    Metal(u8),
    /// Via `n` joins Metal `n` and `n+1`.
    Via(u8),
    /// Metal `n` pin shape (datatype 2).
    Pin(u8),
    /// Marker: N+ Activ of an NMOS (in PWell).
    NDiff,
    /// Marker: NMOS gate (GatPoly over Activ).
    NGate,
    /// Marker: N+ Activ of an NWell tie.
    NTie,
    /// Marker: P+ Activ of a substrate tie.
    PTie,
    /// Marker: the pSD a PMOS needs around it (drawn later, merged per row).
    PSdNeed,
    /// Marker: beyond the cell's sides, where a neighbour stands.
    Outside,
}

impl Lyr {
    /// GDS layer and datatype, or `None` for markers.
    pub fn gds(self, t: &Tech) -> Option<(i16, i16)> {
        Some(match self {
            Lyr::Activ => t.activ,
            Lyr::GatPoly => t.gatpoly,
            Lyr::Cont => t.cont,
            Lyr::PSd => t.psd,
            Lyr::NWell => t.nwell,
            Lyr::SalBlock => t.salblock,
            Lyr::ExtBlock => t.extblock,
            Lyr::PolyRes => t.polyres,
            Lyr::Metal(n) => t.metal(n as usize).drw,
            Lyr::Via(n) => t.via(n as usize).drw,
            Lyr::Pin(n) => t.metal(n as usize).pin,
            _ => return None,
        })
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
    /// A rectangle of size `w` x `h` centred on (`cx`, `cy`).
    pub fn centered(cx: Nm, cy: Nm, w: Nm, h: Nm) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }
    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }
    pub fn grow(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    /// Mirror about the horizontal line y = `axis`.
    pub fn flip_y(&self, axis: Nm) -> Rect {
        Rect::new(self.x0, 2 * axis - self.y0, self.x1, 2 * axis - self.y1)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }
    /// The parts of `self` outside `o`, as at most four rectangles: below
    /// and above `o` at full width, then left and right of it.
    pub fn minus(&self, o: &Rect) -> Vec<Rect> {
        let (x0, y0, x1, y1) = (self.x0.max(o.x0), self.y0.max(o.y0), self.x1.min(o.x1), self.y1.min(o.y1));
        if x0 >= x1 || y0 >= y1 {
            return vec![*self];
        }
        let parts = [
            Rect::new(self.x0, self.y0, self.x1, y0),
            Rect::new(self.x0, y1, self.x1, self.y1),
            Rect::new(self.x0, y0, x0, y1),
            Rect::new(x1, y0, self.x1, y1),
        ];
        parts.into_iter().filter(|r| r.width() > 0 && r.height() > 0).collect()
    }
    /// True if the rectangles overlap or share an edge or corner.
    pub fn touches(&self, o: &Rect) -> bool {
        self.x0 <= o.x1 && o.x0 <= self.x1 && self.y0 <= o.y1 && o.y0 <= self.y1
    }
    /// Euclidean distance between the two rectangles (0 if they touch or overlap).
    pub fn distance(&self, o: &Rect) -> f64 {
        let dx = (o.x0 - self.x1).max(self.x0 - o.x1).max(0) as f64;
        let dy = (o.y0 - self.y1).max(self.y0 - o.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Lyr,
    pub rect: Rect,
    /// The net the shape belongs to, where it has one (for LEF pins, OBS and checks).
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    /// Metal number the label sits on.
    pub metal: u8,
    pub x: Nm,
    pub y: Nm,
    pub text: String,
}

/// One cell's geometry.
#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn add(&mut self, layer: Lyr, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }
    pub fn extend(&mut self, other: Layout) {
        self.shapes.extend(other.shapes);
        self.labels.extend(other.labels);
    }
    pub fn on(&self, layer: Lyr) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }
    pub fn bbox(&self, layer: Lyr) -> Option<Rect> {
        self.on(layer).map(|s| s.rect).reduce(|a, b| a.union(&b))
    }
}

/// Minimum spaces between shapes of two separately generated objects
/// (device against device, device against guard ring). Within one device
/// the generator itself guarantees the rules.
pub struct SpacingRules {
    pairs: Vec<(Lyr, Lyr, Nm)>,
}

impl SpacingRules {
    pub fn from_tech(t: &Tech) -> SpacingRules {
        use Lyr::*;
        let mut pairs = vec![
            (Activ, Activ, t.act_space),
            (GatPoly, GatPoly, t.gat_space),
            (GatPoly, Activ, t.gat_space_act),
            (Cont, Cont, t.cnt_space),
            (NDiff, PSd, t.psd_space_nact_pwell),
            (NGate, PSd, t.psd_space_ngate),
            (NTie, PSdNeed, t.psd_space_nact_nwell),
            (PTie, NDiff, t.act_space),
            (PSd, PSd, t.psd_space),
            (SalBlock, SalBlock, t.sal_space),
            (SalBlock, Activ, t.sal_space_unrelated),
            (SalBlock, GatPoly, t.sal_space_unrelated),
            (SalBlock, Cont, t.rppd_sal_to_cnt),
            (ExtBlock, ExtBlock, t.ext_space),
            (ExtBlock, PSd, t.ext_space_psd),
        ];
        for n in 1..=crate::rules::METALS {
            pairs.push((Metal(n as u8), Metal(n as u8), t.metal(n).min_space));
        }
        // Devices keep the longest of these spaces from the cell's sides:
        // whatever stands beside (ours or the kit's) then meets only the
        // slice's own strips within a space rule of the edge, so every cell
        // abuts every other alike.
        let edge = pairs.iter().map(|p| p.2).max().unwrap_or(0);
        for l in [Activ, GatPoly, Cont, PSd, PSdNeed, SalBlock, ExtBlock] {
            pairs.push((Outside, l, edge));
        }
        for n in 1..=crate::rules::METALS {
            pairs.push((Outside, Metal(n as u8), edge));
        }
        SpacingRules { pairs }
    }

    fn required(&self, a: Lyr, b: Lyr) -> Option<Nm> {
        self.pairs.iter().find(|(x, y, _)| (*x == a && *y == b) || (*x == b && *y == a)).map(|p| p.2)
    }

    /// True if any shape of `a` is closer to any shape of `b` than the rules allow.
    /// Touching or overlapping counts as a violation too, unless both shapes
    /// belong to the same net; apart, same-net shapes keep the space like any others.
    pub fn conflict(&self, a: &[Shape], b: &[Shape]) -> bool {
        let Some(reach) = a.iter().map(|s| s.rect).reduce(|x, y| x.union(&y)) else { return false };
        let max_space = self.pairs.iter().map(|p| p.2).max().unwrap_or(0);
        let reach = reach.grow(max_space, max_space);
        // Shapes of `b` near `a`, sorted by left edge: each shape of `a` then
        // looks only at those whose left edge can be within reach.
        let mut near: Vec<&Shape> = b.iter().filter(|s| s.rect.touches(&reach)).collect();
        near.sort_by_key(|s| s.rect.x0);
        let widest = near.iter().map(|s| s.rect.width()).max().unwrap_or(0);
        a.iter().any(|sa| {
            let from = near.partition_point(|s| s.rect.x0 < sa.rect.x0 - max_space - widest);
            let to = near.partition_point(|s| s.rect.x0 <= sa.rect.x1 + max_space);
            near[from..to].iter().any(|sb| match self.required(sa.layer, sb.layer) {
                Some(space) => {
                    let same_net = sa.net.is_some() && sa.net == sb.net;
                    if sa.rect.touches(&sb.rect) {
                        !same_net
                    } else {
                        sa.rect.distance(&sb.rect) < space as f64
                    }
                }
                None => false,
            })
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn distance_is_euclidean_between_corners() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(13, 14, 20, 20);
        assert_eq!(a.distance(&b), 5.0);
        assert_eq!(a.distance(&Rect::new(5, 5, 6, 6)), 0.0);
    }

    #[test]
    fn minus_leaves_what_lies_outside() {
        let r = Rect::new(0, 0, 10, 10);
        assert_eq!(r.minus(&Rect::new(20, 0, 30, 10)), vec![r]);
        assert_eq!(r.minus(&Rect::new(10, 0, 20, 10)), vec![r], "touching is not overlapping");
        assert!(r.minus(&Rect::new(-1, -1, 11, 11)).is_empty());
        assert_eq!(r.minus(&Rect::new(0, 3, 10, 6)), vec![Rect::new(0, 0, 10, 3), Rect::new(0, 6, 10, 10)]);
        let ring = r.minus(&Rect::new(2, 2, 8, 8));
        assert_eq!(ring.iter().map(|r| r.width() * r.height()).sum::<i64>(), 100 - 36);
        assert_eq!(ring.len(), 4);
    }

    #[test]
    fn flip_keeps_size() {
        let r = Rect::new(0, 10, 5, 30).flip_y(0);
        assert_eq!(r, Rect::new(0, -30, 5, -10));
    }
}
