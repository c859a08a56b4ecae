//! Layout geometry in integer nanometres: rectangles, polygons and texts on GDS layers ([`Layout`],
//! one flat collection), and a hierarchy of cells that place other cells ([`Cell`], [`CellInst`],
//! [`Orient`]), flattened on demand ([`Cell::flatten`]).

use crate::layers::GdsLayer;
use std::rc::Rc;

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
    /// The rectangle as a cell placed with `orient` at `at` puts it (see [`Orient`], [`CellInst`]).
    pub fn placed(&self, orient: Orient, at: Pt) -> Rect {
        let (a, b) = (orient.apply(pt(self.x0, self.y0)), orient.apply(pt(self.x1, self.y1)));
        Rect::new(a.x + at.x, a.y + at.y, b.x + at.x, b.y + at.y)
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

/// The orientation of a placed cell: one of the eight transforms of the square grid, written the
/// GDSII way, as an optional reflection about the x axis applied first, then a rotation
/// counter-clockwise about the origin. MX mirrors about the x axis (y -> -y); MY about the y axis
/// (x -> -x), which is the reflection followed by R180; MXR90 and MYR90 are MX and MY followed by
/// R90.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Default)]
pub enum Orient {
    #[default]
    R0,
    R90,
    R180,
    R270,
    MX,
    MY,
    MXR90,
    MYR90,
}

impl Orient {
    pub const ALL: [Orient; 8] =
        [Orient::R0, Orient::R90, Orient::R180, Orient::R270, Orient::MX, Orient::MY, Orient::MXR90, Orient::MYR90];

    /// Whether the transform reflects about the x axis before it rotates (GDSII STRANS bit 0).
    pub fn reflected(self) -> bool {
        matches!(self, Orient::MX | Orient::MY | Orient::MXR90 | Orient::MYR90)
    }
    /// The rotation applied after the reflection, counter-clockwise, in whole degrees.
    pub fn angle_deg(self) -> i32 {
        match self {
            Orient::R0 | Orient::MX => 0,
            Orient::R90 | Orient::MXR90 => 90,
            Orient::R180 | Orient::MY => 180,
            Orient::R270 | Orient::MYR90 => 270,
        }
    }
    /// The point transformed about the origin (no translation).
    pub fn apply(self, p: Pt) -> Pt {
        let q = if self.reflected() { pt(p.x, -p.y) } else { p };
        match self.angle_deg() {
            0 => q,
            90 => pt(-q.y, q.x),
            180 => pt(-q.x, -q.y),
            _ => pt(q.y, -q.x),
        }
    }
}

/// A placement: orient about the origin, then move the origin to `at`. Composes top-down while a
/// hierarchy is flattened.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Place {
    orient: Orient,
    at: Pt,
}

impl Place {
    const IDENTITY: Place = Place { orient: Orient::R0, at: Pt { x: 0, y: 0 } };

    fn apply(self, p: Pt) -> Pt {
        let q = self.orient.apply(p);
        pt(q.x + self.at.x, q.y + self.at.y)
    }
    /// `inner` first, then `self`.
    fn after(self, inner: Place) -> Place {
        let at = self.apply(inner.at);
        // The orientation of the composition, found from where it sends the unit vectors.
        let o = self.orient;
        let (ex, ey) = (o.apply(inner.orient.apply(pt(1, 0))), o.apply(inner.orient.apply(pt(0, 1))));
        let orient = Orient::ALL
            .into_iter()
            .find(|c| c.apply(pt(1, 0)) == ex && c.apply(pt(0, 1)) == ey)
            .expect("the eight orientations are closed under composition");
        Place { orient, at }
    }
}

/// One placement of a cell inside another.
#[derive(Debug, Clone, PartialEq)]
pub struct CellInst {
    pub cell: Rc<Cell>,
    /// The instance's name (unique in its parent; the circuit's instance of the same name is the
    /// netlist's view of it).
    pub name: String,
    /// Where the child's origin lands, in the parent's coordinates.
    pub at: Pt,
    pub orient: Orient,
}

/// A layout cell: its own shapes and texts, and placements of other cells. One `Rc<Cell>` placed
/// several times is one cell in the GDS (one struct, several references).
#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub layout: Layout,
    pub insts: Vec<CellInst>,
}

impl Cell {
    pub fn new(name: &str, layout: Layout) -> Cell {
        Cell { name: name.to_string(), layout, insts: Vec::new() }
    }
    /// Place `cell` here as instance `name`: oriented about its origin, then moved to `at`.
    pub fn place(&mut self, cell: &Rc<Cell>, name: &str, at: Pt, orient: Orient) {
        self.insts.push(CellInst { cell: Rc::clone(cell), name: name.to_string(), at, orient });
    }

    /// Every shape of every level, moved into this cell's coordinates, with this cell's own texts
    /// only: the texts of placed cells are dropped. Texts on a metal's .text layer (datatype 25)
    /// name the net under them for LVS and extraction; a child's texts name the child's nets
    /// ("d", "g" of each of two placements of one cell) and, flattened, would put those names on
    /// nets of this cell (two nets both named "g", or a port net named "VSS|s"). In the
    /// hierarchical GDS they stay where they are, in the child's struct. The result lists this
    /// cell's shapes first, then each instance's in placement order, depth first.
    pub fn flatten(&self) -> Layout {
        let mut out = Layout { shapes: self.layout.shapes.clone(), texts: self.layout.texts.clone() };
        for i in &self.insts {
            i.cell.flatten_shapes(Place { orient: i.orient, at: i.at }, &mut out);
        }
        out
    }

    fn flatten_shapes(&self, place: Place, out: &mut Layout) {
        for s in &self.layout.shapes {
            out.shapes.push(Shape { layer: s.layer, geom: s.geom.map(|p| place.apply(p)) });
        }
        for i in &self.insts {
            i.cell.flatten_shapes(place.after(Place { orient: i.orient, at: i.at }), out);
        }
    }

    /// The bounding box of every shape of every level (texts excluded, as in [`Layout::bbox`]).
    pub fn bbox(&self) -> Option<Rect> {
        self.bbox_in(Place::IDENTITY)
    }

    fn bbox_in(&self, place: Place) -> Option<Rect> {
        let own = self.layout.shapes.iter().map(|s| s.geom.map(|p| place.apply(p)).bbox());
        let kids = self.insts.iter().filter_map(|i| i.cell.bbox_in(place.after(Place { orient: i.orient, at: i.at })));
        own.chain(kids).reduce(|a, b| a.union(&b))
    }

    /// The distinct cells of the hierarchy, bottom-up: every cell after all the cells it places,
    /// this cell last; children in placement order, depth first. A cell placed several times (or
    /// an equal copy of it) is listed once. Refused: two different cells of one name, and two
    /// instances of one name in one cell.
    pub fn cells(&self) -> Result<Vec<&Cell>, String> {
        let mut out: Vec<&Cell> = Vec::new();
        self.collect(&mut out)?;
        Ok(out)
    }

    fn collect<'a>(&'a self, out: &mut Vec<&'a Cell>) -> Result<(), String> {
        if let Some(seen) = out.iter().find(|c| c.name == self.name) {
            return if std::ptr::eq(*seen, self) || **seen == *self {
                Ok(())
            } else {
                Err(format!("two different cells are named {}", self.name))
            };
        }
        for (k, i) in self.insts.iter().enumerate() {
            if self.insts[..k].iter().any(|j| j.name == i.name) {
                return Err(format!("cell {}: two instances named {}", self.name, i.name));
            }
            i.cell.collect(out)?;
        }
        // A cell below this one of the same name is another cell (an Rc hierarchy has no cycles).
        if out.iter().any(|c| c.name == self.name) {
            return Err(format!("two different cells are named {}", self.name));
        }
        out.push(self);
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const M1: GdsLayer = GdsLayer { layer: 8, datatype: 0 };
    const M1_TEXT: GdsLayer = GdsLayer { layer: 8, datatype: 25 };

    fn leaf(name: &str) -> Rc<Cell> {
        let mut l = Layout::new();
        l.rect(M1, Rect::new(10, 20, 30, 60));
        l.poly(M1, vec![pt(0, 0), pt(5, 0), pt(0, 7)]);
        l.text(M1_TEXT, "g", pt(20, 40));
        Rc::new(Cell::new(name, l))
    }

    #[test]
    fn orientations_move_a_point_as_named() {
        let p = pt(3, 2);
        let want = [
            (Orient::R0, pt(3, 2)),
            (Orient::R90, pt(-2, 3)),
            (Orient::R180, pt(-3, -2)),
            (Orient::R270, pt(2, -3)),
            (Orient::MX, pt(3, -2)),
            (Orient::MY, pt(-3, 2)),
            (Orient::MXR90, pt(2, 3)),
            (Orient::MYR90, pt(-2, -3)),
        ];
        for (o, q) in want {
            assert_eq!(o.apply(p), q, "{o:?}");
        }
        // MY is the reflection about the x axis followed by a half turn (GDSII's way to write it).
        assert!(Orient::MY.reflected() && Orient::MY.angle_deg() == 180);
    }

    #[test]
    fn flatten_moves_mirrored_and_rotated_shapes() {
        let unit = leaf("unit");
        let mut mid = Cell::new("mid", Layout::new());
        mid.place(&unit, "a", pt(0, 0), Orient::R0);
        mid.place(&unit, "b", pt(100, 0), Orient::MY);
        let mid = Rc::new(mid);
        let mut top_l = Layout::new();
        top_l.text(M1_TEXT, "top", pt(0, 0));
        let mut top = Cell::new("top", top_l);
        top.place(&mid, "m", pt(1000, 0), Orient::R90);
        let flat = top.flatten();
        let rects: Vec<Rect> = flat.shapes.iter().filter_map(|s| if let Geom::Rect(r) = s.geom { Some(r) } else { None }).collect();
        // a: R0 then R90 at (1000, 0): (x, y) -> (1000 - y, x).
        assert_eq!(rects[0], Rect::new(940, 10, 980, 30));
        // b: MY at (100, 0) gives (70..90, 20..60) in mid; then R90 at (1000, 0).
        assert_eq!(rects[1], Rect::new(940, 70, 980, 90));
        let polys: Vec<&Vec<Pt>> = flat.shapes.iter().filter_map(|s| if let Geom::Poly(p) = &s.geom { Some(p) } else { None }).collect();
        assert_eq!(*polys[1], vec![pt(1000, 100), pt(1000, 95), pt(993, 100)]);
        // The children's texts are dropped, the top's kept.
        assert_eq!(flat.texts, vec![Text { layer: M1_TEXT, text: "top".into(), at: pt(0, 0) }]);
        assert_eq!(top.bbox(), flat.bbox());
        assert_eq!(top.bbox(), Some(Rect::new(940, 0, 1000, 100)));
    }

    #[test]
    fn cells_are_listed_once_children_first() {
        let unit = leaf("unit");
        let mut mid = Cell::new("mid", Layout::new());
        mid.place(&unit, "a", pt(0, 0), Orient::R0);
        mid.place(&unit, "b", pt(100, 0), Orient::MY);
        let mid = Rc::new(mid);
        let mut top = Cell::new("top", Layout::new());
        top.place(&mid, "m", pt(0, 0), Orient::R0);
        // An equal copy of a cell is the same cell.
        top.place(&leaf("unit"), "u", pt(0, 500), Orient::R180);
        let names: Vec<&str> = top.cells().unwrap().iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["unit", "mid", "top"]);
    }

    #[test]
    fn two_different_cells_of_one_name_are_refused() {
        let mut other = Layout::new();
        other.rect(M1, Rect::new(0, 0, 10, 10));
        let mut top = Cell::new("top", Layout::new());
        top.place(&leaf("unit"), "a", pt(0, 0), Orient::R0);
        top.place(&Rc::new(Cell::new("unit", other)), "b", pt(0, 100), Orient::R0);
        assert_eq!(top.cells().unwrap_err(), "two different cells are named unit");
        // A child named like its parent is another cell too.
        let mut again = Cell::new("unit", Layout::new());
        again.place(&leaf("unit"), "a", pt(0, 0), Orient::R0);
        assert!(again.cells().unwrap_err().contains("two different cells are named unit"));
        let mut twice = Cell::new("top", Layout::new());
        twice.place(&leaf("unit"), "a", pt(0, 0), Orient::R0);
        twice.place(&leaf("unit"), "a", pt(0, 100), Orient::R0);
        assert!(twice.cells().unwrap_err().contains("two instances named a"));
    }
}
