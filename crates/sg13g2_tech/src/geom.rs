//! Flat layout geometry in integer nanometres: rectangles, polygons and texts on GDS layers.

use crate::layers::GdsLayer;

pub type Nm = i64;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Pt {
    pub x: Nm,
    pub y: Nm,
}

pub const fn pt(x: Nm, y: Nm) -> Pt {
    Pt { x, y }
}

/// Axis-aligned rectangle, always stored with x0 <= x1 and y0 <= y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    /// A rectangle of size (w, h) centred on (cx, cy); sizes must be even on the grid for exact centring.
    pub fn centered(cx: Nm, cy: Nm, w: Nm, h: Nm) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn w(&self) -> Nm {
        self.x1 - self.x0
    }
    pub fn h(&self) -> Nm {
        self.y1 - self.y0
    }
    pub fn cx(&self) -> Nm {
        (self.x0 + self.x1) / 2
    }
    pub fn cy(&self) -> Nm {
        (self.y0 + self.y1) / 2
    }
    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    pub fn intersects(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// Mirror about the vertical line x = 0.
    pub fn mirror_x(&self) -> Rect {
        Rect::new(-self.x1, self.y0, -self.x0, self.y1)
    }
    pub fn area_um2(&self) -> f64 {
        (self.w() as f64 / 1000.0) * (self.h() as f64 / 1000.0)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Geom {
    Rect(Rect),
    /// Closed polygon; the first point is not repeated (writers close it).
    Poly(Vec<Pt>),
}

impl Geom {
    pub fn bbox(&self) -> Rect {
        match self {
            Geom::Rect(r) => *r,
            Geom::Poly(p) => {
                let (mut x0, mut y0, mut x1, mut y1) = (Nm::MAX, Nm::MAX, Nm::MIN, Nm::MIN);
                for q in p {
                    x0 = x0.min(q.x);
                    y0 = y0.min(q.y);
                    x1 = x1.max(q.x);
                    y1 = y1.max(q.y);
                }
                Rect::new(x0, y0, x1, y1)
            }
        }
    }
    fn map(&self, f: impl Fn(Pt) -> Pt) -> Geom {
        match self {
            Geom::Rect(r) => {
                let a = f(pt(r.x0, r.y0));
                let b = f(pt(r.x1, r.y1));
                Geom::Rect(Rect::new(a.x, a.y, b.x, b.y))
            }
            Geom::Poly(p) => Geom::Poly(p.iter().map(|q| f(*q)).collect()),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: GdsLayer,
    pub geom: Geom,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Text {
    pub layer: GdsLayer,
    pub text: String,
    pub at: Pt,
}

/// A flat collection of shapes and texts: what one drawer or cell produces.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Layout {
    pub shapes: Vec<Shape>,
    pub texts: Vec<Text>,
}

impl Layout {
    pub fn new() -> Layout {
        Layout::default()
    }
    pub fn rect(&mut self, layer: GdsLayer, r: Rect) {
        assert!(r.w() > 0 && r.h() > 0, "empty rectangle {r:?} on {layer:?}");
        self.shapes.push(Shape { layer, geom: Geom::Rect(r) });
    }
    pub fn poly(&mut self, layer: GdsLayer, pts: Vec<Pt>) {
        assert!(pts.len() >= 3, "polygon with {} points on {layer:?}", pts.len());
        self.shapes.push(Shape { layer, geom: Geom::Poly(pts) });
    }
    pub fn text(&mut self, layer: GdsLayer, text: &str, at: Pt) {
        self.texts.push(Text { layer, text: text.to_string(), at });
    }
    /// Add another layout moved by (dx, dy).
    pub fn place(&mut self, other: &Layout, dx: Nm, dy: Nm) {
        self.append(other.transformed(|p| pt(p.x + dx, p.y + dy)));
    }
    pub fn append(&mut self, other: Layout) {
        self.shapes.extend(other.shapes);
        self.texts.extend(other.texts);
    }
    pub fn transformed(&self, f: impl Fn(Pt) -> Pt + Copy) -> Layout {
        Layout {
            shapes: self.shapes.iter().map(|s| Shape { layer: s.layer, geom: s.geom.map(f) }).collect(),
            texts: self.texts.iter().map(|t| Text { layer: t.layer, text: t.text.clone(), at: f(t.at) }).collect(),
        }
    }
    pub fn mirrored_x(&self) -> Layout {
        self.transformed(|p| pt(-p.x, p.y))
    }
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.geom.bbox()).reduce(|a, b| a.union(&b))
    }
    pub fn bbox_on(&self, layer: GdsLayer) -> Option<Rect> {
        self.shapes.iter().filter(|s| s.layer == layer).map(|s| s.geom.bbox()).reduce(|a, b| a.union(&b))
    }
    /// Drop every shape on a layer (used by planted faults, e.g. the guard ring's implant).
    pub fn remove_where(&mut self, keep: impl Fn(&Shape) -> bool) {
        self.shapes.retain(|s| keep(s));
    }
}
