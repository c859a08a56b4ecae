//! Parasitic estimate of the drawn wiring, for the pre-layout simulation netlist, so that the
//! schematic predicts the extracted view: the routing capacitance (this file) and the routing
//! resistance ([`super::rnet`]), per net, from the drawing and the kit's ITF stack. No process
//! number is typed here; every coefficient below comes from the ITF's thicknesses, heights and
//! permittivities (and sheet and via resistances for the resistance).
//!
//! Capacitance method (2.5-D):
//!
//! 1. **Nets.** The conductors are the shapes on Metal1..TopMetal2 and on MIM (the capacitor's top
//!    electrode, joined to its TopMetal1 plate by Vmim); the via layers Via1..Via4, TopVia1,
//!    TopVia2 and Vmim join the levels they touch. Shapes that overlap or share an edge on one
//!    level are one piece. Each connected piece is named by the net-name texts on the metals (the
//!    pins) and by the cells' marks (the pair cell's tracks, which name `tail`). Contacts,
//!    diffusion and poly are left to the device models.
//! 2. **Heights.** Each ITF conductor sits on the dielectrics listed below it (as in
//!    `Stack::height_and_eps_below`): its bottom z is their summed thickness, its top z adds its
//!    own thickness. The permittivity between two heights is the series value of the dielectric
//!    slabs between them, `eps = dz / sum(dz_k / er_k)`. MIM is taken as a sheet at the top of
//!    Metal5.
//! 3. **Area term.** Each piece's region on a level (the union of its shapes) is laid over the
//!    shapes of the levels below it; every part sees the topmost shape under it, or the substrate:
//!    `C = eps0 eps A / h`, `h` the vertical gap (to z = 0 for the substrate, which is the ground
//!    net of the netlist). MIM is never a source: the MIM over its Metal5 plate is the device.
//! 4. **Fringe term.** Each edge of a region fringes down over a strip outside it as wide as the
//!    level's height above the substrate, `W = z_bottom`, and up over a strip as wide as the gap to
//!    the next level. Per edge length to a plane at gap `h`, the fringe is Sakurai and Tamaru's
//!    (IEEE T-ED 30, 1983) edge term, `eps0 eps 1.40 (t/h)^0.222` (their line's `2.80 (t/h)^0.222`
//!    counts two edges). The strip is laid over the shapes below (topmost wins, else substrate)
//!    or above (nearest wins, else nothing) and each part takes its share of the strip's width.
//!    Where strips of one region overlap (at an inside corner), each takes its share of the
//!    overlap, so the field there is not counted twice.
//! 5. **Lateral term.** A shape of another piece on the same level within the strip cuts the
//!    strip short (it takes the field) and couples to the edge over the facing length `L` at
//!    space `s`: `C = eps0 eps L (t/s + (2/pi) ln(1 + 2x/s))`, the parallel-plate term plus the
//!    fringe between the top faces and between the bottom faces (field lines taken as circular
//!    arcs across the gap, each face out to `x` = the smaller of the facing shape's width and the
//!    level's height). Each facing pair is seen from both sides and counted half from each.
//! 6. **Where it goes.** Each part is found at a point of a shape, and that point is a node of
//!    the net's resistance network ([`super::rnet`]), which is reduced onto the net's pin and its
//!    device terminals. The part is shared out over those terminals by the node's DC potential
//!    with one terminal at 1 V and the others at 0 (the weights sum to 1, so the charge is kept
//!    and the reduced RC network keeps its first moment); a part between two nets goes to the
//!    product of the two sides' weights.
//!
//! What it leaves out: poly and diffusion parasitics (kept in the device models), fringe around
//! corners, and the shielding of one fringe by another beyond the same-level cut.

use super::rnet::{Role, RNet};
use crate::cells::Marks;
use sg13g2_tech::draw::{via_rule, Metal};
use sg13g2_tech::stack::StackLayer;
use sg13g2_tech::{pt, GdsLayer, Geom, Layout, Nm, Pt, Rect, Tech};
use std::collections::{BTreeMap, BTreeSet, HashMap};

/// The smallest capacitance written as a card, F.
const MIN_CARD: f64 = 1e-18;

/// Vacuum permittivity in F/um.
const EPS0_F_PER_UM: f64 = 8.8541878128e-18;

/// One conductor level, bottom to top.
#[derive(Debug, Clone)]
pub(crate) struct Level {
    pub(crate) name: String,
    pub(crate) metal: Option<Metal>,
    /// GatPoly: its shapes outside Activ are wiring (over Activ they are the devices' gates).
    poly: bool,
    layer: GdsLayer,
    /// Bottom and thickness, um above the substrate.
    pub(crate) z0: f64,
    pub(crate) t: f64,
}

impl Level {
    fn z1(&self) -> f64 {
        self.z0 + self.t
    }
    /// Shapes on this level are sources of the estimate (MIM is not: it is the device).
    fn source(&self) -> bool {
        self.metal.is_some() || self.poly
    }
}

/// The ITF stack as dielectric slabs and conductor heights.
#[derive(Debug, Clone)]
pub struct Profile {
    /// (z0, z1, er), bottom up.
    slabs: Vec<(f64, f64, f64)>,
    /// Conductor name -> (bottom z, thickness), um.
    conductors: HashMap<String, (f64, f64)>,
}

impl Profile {
    pub fn from_tech(t: &Tech) -> Profile {
        let mut slabs = Vec::new();
        let mut conductors = HashMap::new();
        let mut z = 0.0;
        // The ITF lists the stack top first: walk it bottom up.
        for l in t.stack.layers.iter().rev() {
            match l {
                StackLayer::Dielectric { thickness_um, er, .. } => {
                    slabs.push((z, z + thickness_um, *er));
                    z += thickness_um;
                }
                StackLayer::Conductor { name, thickness_um, .. } => {
                    conductors.insert(name.clone(), (z, *thickness_um));
                }
            }
        }
        Profile { slabs, conductors }
    }

    /// Bottom z and thickness of an ITF conductor, um.
    pub fn conductor(&self, name: &str) -> Result<(f64, f64), String> {
        self.conductors.get(name).copied().ok_or_else(|| format!("estimate: conductor {name} not in the ITF stack"))
    }

    /// Series permittivity of the dielectrics between two heights (the slab's own value when
    /// the two coincide).
    pub fn eps_between(&self, za: f64, zb: f64) -> f64 {
        let (lo, hi) = (za.min(zb), za.max(zb));
        if hi - lo < 1e-9 {
            return self.slabs.iter().find(|s| s.0 <= lo && lo < s.1).map(|s| s.2).unwrap_or(1.0);
        }
        let sum: f64 = self.slabs.iter().map(|&(z0, z1, er)| (z1.min(hi) - z0.max(lo)).max(0.0) / er).sum();
        (hi - lo) / sum
    }

    /// Area capacitance between a plate at height z_hi (its bottom) and one at z_lo (its top), F/um^2.
    pub fn area_c(&self, z_lo: f64, z_hi: f64) -> f64 {
        EPS0_F_PER_UM * self.eps_between(z_lo, z_hi) / (z_hi - z_lo)
    }

    /// Edge fringe of a conductor of thickness t to a plane at vertical gap h, F/um of edge.
    pub fn fringe_c(&self, t: f64, z_lo: f64, z_hi: f64) -> f64 {
        let h = z_hi - z_lo;
        EPS0_F_PER_UM * self.eps_between(z_lo, z_hi) * 1.40 * (t / h).powf(0.222)
    }

    /// Lateral coupling per facing length between two conductors of thickness t at space s, with
    /// face width x, in a dielectric between z0 and z0 + t, F/um.
    pub fn lateral_c(&self, z0: f64, t: f64, s: f64, x: f64) -> f64 {
        EPS0_F_PER_UM * self.eps_between(z0, z0 + t) * (t / s + 2.0 / std::f64::consts::PI * (1.0 + 2.0 * x / s).ln())
    }
}

/// A via cut between two levels.
#[derive(Debug, Clone)]
pub(crate) struct Cut {
    pub(crate) rect: Rect,
    pub(crate) lo: usize,
    pub(crate) hi: usize,
}

/// The drawn wiring as connected, named pieces of metal.
pub(crate) struct Wiring {
    pub(crate) levels: Vec<Level>,
    pub(crate) level_of_metal: HashMap<Metal, usize>,
    /// (level, rectangle) of every conductor shape.
    pub(crate) shapes: Vec<(usize, Rect)>,
    /// Whether a shape is wiring whose capacitance is estimated (not MIM, not poly over Activ).
    pub(crate) source: Vec<bool>,
    pub(crate) cuts: Vec<Cut>,
    pub(crate) index: Vec<Index>,
    /// Piece (root shape id) of each shape.
    pub(crate) root: Vec<usize>,
    /// Net of each named piece.
    pub(crate) net_of: BTreeMap<usize, String>,
    /// Pieces that carry more than one name (shorts).
    pub(crate) shorted: BTreeSet<String>,
    /// Net-name texts on the metals: (level, point, net).
    pub(crate) texts: Vec<(usize, Pt, String)>,
    pub(crate) ground: String,
    pub(crate) notes: Vec<String>,
}

impl Wiring {
    pub(crate) fn build(t: &Tech, layout: &Layout, marks: &Marks, ground: &str) -> Result<Wiring, String> {
        let prof = Profile::from_tech(t);
        // Levels bottom up, with MIM as a sheet on top of Metal5.
        let (pz, pt_) = prof.conductor("GatPoly")?;
        let mut levels: Vec<Level> =
            vec![Level { name: "GatPoly".into(), metal: None, poly: true, layer: t.layer("GatPoly.drawing"), z0: pz, t: pt_ }];
        let mut level_of_metal: HashMap<Metal, usize> = HashMap::new();
        for m in Metal::ALL {
            let (z0, th) = prof.conductor(m.name())?;
            if m == Metal::TM1 {
                let (m5z, m5t) = prof.conductor(Metal::M5.name())?;
                levels.push(Level { name: "MIM".into(), metal: None, poly: false, layer: t.layer("MIM.drawing"), z0: m5z + m5t, t: 0.0 });
            }
            level_of_metal.insert(m, levels.len());
            levels.push(Level { name: m.name().into(), metal: Some(m), poly: false, layer: m.drawing(t), z0, t: th });
        }
        let mim = levels.iter().position(|l| l.metal.is_none() && !l.poly).unwrap();
        let level_of_layer: HashMap<GdsLayer, usize> = levels.iter().enumerate().map(|(i, l)| (l.layer, i)).collect();
        // Via layers: (layer, level below, level above).
        let mut vias: Vec<(GdsLayer, usize, usize)> = Vec::new();
        for m in Metal::ALL.iter().filter(|m| **m != Metal::TM2) {
            vias.push((via_rule(t, *m).layer, level_of_metal[m], level_of_metal[&m.above().unwrap()]));
        }
        vias.push((t.layer("Vmim.drawing"), mim, level_of_metal[&Metal::TM1]));
        vias.push((t.layer("Cont.drawing"), 0, level_of_metal[&Metal::M1]));
        let activ: Vec<Rect> = layout
            .shapes
            .iter()
            .filter(|s| s.layer == t.layer("Activ.drawing"))
            .filter_map(|s| if let Geom::Rect(r) = s.geom { Some(r) } else { None })
            .collect();

        let mut notes = Vec::new();
        let mut shapes: Vec<(usize, Rect)> = Vec::new();
        let mut source: Vec<bool> = Vec::new();
        let mut cuts: Vec<Cut> = Vec::new();
        let mut skipped = 0;
        for s in &layout.shapes {
            let known = level_of_layer.contains_key(&s.layer) || vias.iter().any(|v| v.0 == s.layer);
            let r = match &s.geom {
                Geom::Rect(r) => *r,
                Geom::Poly(_) => {
                    skipped += known as usize;
                    continue;
                }
            };
            if let Some(&lv) = level_of_layer.get(&s.layer) {
                if levels[lv].poly {
                    // Poly over Activ is a gate: it joins the net but is not wiring.
                    for (piece, wiring) in split(&r, &activ) {
                        shapes.push((lv, piece));
                        source.push(wiring);
                    }
                } else {
                    shapes.push((lv, r));
                    source.push(levels[lv].source());
                }
            } else if let Some(v) = vias.iter().find(|v| v.0 == s.layer) {
                cuts.push(Cut { rect: r, lo: v.1, hi: v.2 });
            }
        }
        if skipped > 0 {
            notes.push(format!("{skipped} polygons on conductor or via layers are not estimated"));
        }
        // Buckets of 10 um keep the neighbour lists short for this block's shapes.
        let mut index: Vec<Index> = (0..levels.len()).map(|_| Index::new(10_000)).collect();
        for (id, (lv, r)) in shapes.iter().enumerate() {
            index[*lv].insert(id, r);
        }
        // Connectivity.
        let mut dsu = Dsu((0..shapes.len()).collect());
        for (id, (lv, r)) in shapes.iter().enumerate() {
            for o in index[*lv].near(r) {
                if o > id && touch(r, &shapes[o].1) {
                    dsu.join(id, o);
                }
            }
        }
        for c in &cuts {
            let mut hit = Vec::new();
            for lv in [c.lo, c.hi] {
                hit.extend(index[lv].near(&c.rect).into_iter().filter(|&o| overlap(&c.rect, &shapes[o].1).is_some()));
            }
            for w in hit.windows(2) {
                dsu.join(w[0], w[1]);
            }
        }
        let root: Vec<usize> = (0..shapes.len()).map(|i| dsu.find(i)).collect();
        // Names: texts on the metals' text layers, and the marks.
        let mut texts = Vec::new();
        for m in Metal::ALL {
            let text = m.text(t);
            for x in layout.texts.iter().filter(|x| x.layer == text) {
                texts.push((level_of_metal[&m], x.at, x.text.clone()));
            }
        }
        let mut names: BTreeMap<usize, BTreeSet<String>> = root.iter().map(|r| (*r, BTreeSet::new())).collect();
        let mut name_at = |lv: usize, p: Pt, net: &str| {
            for o in index[lv].near(&Rect { x0: p.x, y0: p.y, x1: p.x, y1: p.y }) {
                if contains(&shapes[o].1, p) {
                    names.get_mut(&root[o]).unwrap().insert(net.to_string());
                }
            }
        };
        for (lv, p, net) in &texts {
            name_at(*lv, *p, net);
        }
        for mk in &marks.nets {
            name_at(level_of_metal[&mk.metal], pt(mk.rect.cx(), mk.rect.cy()), &mk.net);
        }
        let mut net_of = BTreeMap::new();
        let mut shorted = BTreeSet::new();
        let mut floating = 0;
        for (id, n) in &names {
            match n.len() {
                0 => floating += 1,
                1 => {
                    net_of.insert(*id, n.iter().next().unwrap().clone());
                }
                _ => {
                    let all: Vec<&str> = n.iter().map(|s| s.as_str()).collect();
                    notes.push(format!("nets {} are one piece of metal (a short); counted as {}", all.join(", "), all[0]));
                    shorted.extend(n.iter().cloned());
                    net_of.insert(*id, all[0].to_string());
                }
            }
        }
        if floating > 0 {
            notes.push(format!("{floating} pieces of metal carry no net name and are not estimated"));
        }
        Ok(Wiring { levels, level_of_metal, shapes, source, cuts, index, root, net_of, shorted, texts, ground: ground.to_string(), notes })
    }

    /// Net of a shape's piece, if it has a name.
    pub(crate) fn net(&self, id: usize) -> Option<&str> {
        self.net_of.get(&self.root[id]).map(|s| s.as_str())
    }
}

/// Cut a rectangle by others: the pieces outside all of them (true) and inside one (false).
fn split(r: &Rect, cutters: &[Rect]) -> Vec<(Rect, bool)> {
    let inside: Vec<Rect> = cutters.iter().filter_map(|c| overlap(c, r)).collect();
    if inside.is_empty() {
        return vec![(*r, true)];
    }
    let mut xs: Vec<Nm> = inside.iter().flat_map(|c| [c.x0, c.x1]).chain([r.x0, r.x1]).collect();
    let mut ys: Vec<Nm> = inside.iter().flat_map(|c| [c.y0, c.y1]).chain([r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let mut out = Vec::new();
    for i in 0..xs.len() - 1 {
        for j in 0..ys.len() - 1 {
            let cell = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
            let p = pt((cell.x0 + cell.x1) / 2, (cell.y0 + cell.y1) / 2);
            out.push((cell, !inside.iter().any(|c| c.x0 <= p.x && p.x <= c.x1 && c.y0 <= p.y && p.y <= c.y1)));
        }
    }
    out
}

pub(crate) fn contains(r: &Rect, p: Pt) -> bool {
    r.x0 <= p.x && p.x <= r.x1 && r.y0 <= p.y && p.y <= r.y1
}

/// Rectangles of one level in a coarse bucket grid, for neighbour queries.
pub(crate) struct Index {
    cell: Nm,
    buckets: HashMap<(Nm, Nm), Vec<usize>>,
}

impl Index {
    pub(crate) fn new(cell: Nm) -> Index {
        Index { cell, buckets: HashMap::new() }
    }
    fn range(&self, r: &Rect) -> (Nm, Nm, Nm, Nm) {
        (r.x0.div_euclid(self.cell), r.y0.div_euclid(self.cell), r.x1.div_euclid(self.cell), r.y1.div_euclid(self.cell))
    }
    pub(crate) fn insert(&mut self, id: usize, r: &Rect) {
        let (i0, j0, i1, j1) = self.range(r);
        for i in i0..=i1 {
            for j in j0..=j1 {
                self.buckets.entry((i, j)).or_default().push(id);
            }
        }
    }
    /// Ids whose bucket range meets `r` (a superset of the rectangles that touch it), sorted.
    pub(crate) fn near(&self, r: &Rect) -> Vec<usize> {
        let (i0, j0, i1, j1) = self.range(r);
        let mut v = Vec::new();
        for i in i0..=i1 {
            for j in j0..=j1 {
                if let Some(b) = self.buckets.get(&(i, j)) {
                    v.extend_from_slice(b);
                }
            }
        }
        v.sort_unstable();
        v.dedup();
        v
    }
}

pub(crate) struct Dsu(pub(crate) Vec<usize>);

impl Dsu {
    pub(crate) fn find(&mut self, a: usize) -> usize {
        let mut a = a;
        while self.0[a] != a {
            self.0[a] = self.0[self.0[a]];
            a = self.0[a];
        }
        a
    }
    pub(crate) fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.0[a.max(b)] = a.min(b);
        }
    }
}

/// Shapes meet (overlap, or share a stretch of edge; a corner alone does not join them).
pub(crate) fn touch(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

pub(crate) fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) };
    (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
}

/// Union of half-open intervals, sorted and merged.
fn merge(mut v: Vec<(Nm, Nm)>) -> Vec<(Nm, Nm)> {
    v.sort_unstable();
    let mut out: Vec<(Nm, Nm)> = Vec::new();
    for (a, b) in v {
        match out.last_mut() {
            Some(last) if a <= last.1 => last.1 = last.1.max(b),
            _ => out.push((a, b)),
        }
    }
    out
}

/// Parts of `a` not covered by `b` (both merged).
fn minus(a: &[(Nm, Nm)], b: &[(Nm, Nm)]) -> Vec<(Nm, Nm)> {
    let mut out = Vec::new();
    for &(mut lo, hi) in a {
        for &(b0, b1) in b {
            if b1 <= lo || b0 >= hi {
                continue;
            }
            if b0 > lo {
                out.push((lo, b0));
            }
            lo = lo.max(b1);
            if lo >= hi {
                break;
            }
        }
        if lo < hi {
            out.push((lo, hi));
        }
    }
    out
}

/// An edge of a region: a segment along x (horizontal) or y at `at`, from u0 to u1, with the
/// outside on the side `out` (+1: larger coordinate).
#[derive(Debug, Clone, Copy, PartialEq)]
struct Edge {
    horizontal: bool,
    at: Nm,
    u0: Nm,
    u1: Nm,
    out: Nm,
}

impl Edge {
    /// The strip outside the edge from distance d0 to d1, over [u0, u1].
    fn strip(&self, u0: Nm, u1: Nm, d0: Nm, d1: Nm) -> Rect {
        let (a, b) = if self.out > 0 { (self.at + d0, self.at + d1) } else { (self.at - d1, self.at - d0) };
        if self.horizontal {
            Rect::new(u0, a, u1, b)
        } else {
            Rect::new(a, u0, b, u1)
        }
    }
    /// The point at `u` along the edge and `d` outside it (negative: inside).
    fn point(&self, u: Nm, d: Nm) -> Pt {
        let v = self.at + d * self.out;
        if self.horizontal {
            pt(u, v)
        } else {
            pt(v, u)
        }
    }
    /// Distance from the edge to a rectangle outside it, and the rectangle's extent along the edge
    /// and its width away from the edge.
    fn facing(&self, r: &Rect) -> (Nm, Nm, Nm, Nm) {
        if self.horizontal {
            let d = if self.out > 0 { r.y0 - self.at } else { self.at - r.y1 };
            (d, r.x0, r.x1, r.h())
        } else {
            let d = if self.out > 0 { r.x0 - self.at } else { self.at - r.x1 };
            (d, r.y0, r.y1, r.w())
        }
    }
}

/// The union of rectangles as disjoint runs and boundary edges (sweep over x slabs).
fn region(rects: &[Rect]) -> (Vec<Rect>, Vec<Edge>) {
    let mut xs: Vec<Nm> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort_unstable();
    xs.dedup();
    let mut runs = Vec::new();
    let mut edges = Vec::new();
    let mut prev: Vec<(Nm, Nm)> = Vec::new();
    for k in 0..xs.len() {
        let cur: Vec<(Nm, Nm)> = if k + 1 < xs.len() {
            merge(rects.iter().filter(|r| r.x0 <= xs[k] && r.x1 >= xs[k + 1]).map(|r| (r.y0, r.y1)).collect())
        } else {
            Vec::new()
        };
        for (y0, y1) in minus(&cur, &prev) {
            edges.push(Edge { horizontal: false, at: xs[k], u0: y0, u1: y1, out: -1 });
        }
        for (y0, y1) in minus(&prev, &cur) {
            edges.push(Edge { horizontal: false, at: xs[k], u0: y0, u1: y1, out: 1 });
        }
        if k + 1 < xs.len() {
            for &(y0, y1) in &cur {
                runs.push(Rect::new(xs[k], y0, xs[k + 1], y1));
                edges.push(Edge { horizontal: true, at: y0, u0: xs[k], u1: xs[k + 1], out: -1 });
                edges.push(Edge { horizontal: true, at: y1, u0: xs[k], u1: xs[k + 1], out: 1 });
            }
        }
        prev = cur;
    }
    (runs, edges)
}

/// What `paint` found under an area for one owner: covered area (nm^2) and its centroid.
#[derive(Debug, Clone, Copy, Default)]
struct Cover {
    area: f64,
    sx: f64,
    sy: f64,
}

impl Cover {
    fn at(&self) -> Pt {
        pt((self.sx / self.area).round() as Nm, (self.sy / self.area).round() as Nm)
    }
}

/// Lay rectangles (later ones on top) over `area` and return each owner's covered area and its
/// centroid; owner None is the part no rectangle covers.
fn paint<T: Copy + Eq + Ord>(area: &Rect, layers: &[(Rect, T)]) -> BTreeMap<Option<T>, Cover> {
    paint_shared(area, layers, &[])
}

/// As `paint`, with the part of `area` that k of the rectangles `share` also cover counted
/// 1/(k+1): `area` shares it with them.
fn paint_shared<T: Copy + Eq + Ord>(area: &Rect, layers: &[(Rect, T)], share: &[Rect]) -> BTreeMap<Option<T>, Cover> {
    let clipped: Vec<(Rect, T)> = layers.iter().filter_map(|(r, o)| overlap(r, area).map(|c| (c, *o))).collect();
    let sharers: Vec<Rect> = share.iter().filter_map(|r| overlap(r, area)).collect();
    let mut xs: Vec<Nm> =
        clipped.iter().map(|(r, _)| r).chain(sharers.iter()).flat_map(|r| [r.x0, r.x1]).chain([area.x0, area.x1]).collect();
    let mut ys: Vec<Nm> =
        clipped.iter().map(|(r, _)| r).chain(sharers.iter()).flat_map(|r| [r.y0, r.y1]).chain([area.y0, area.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let mut owner: Vec<Option<T>> = vec![None; nx * ny];
    for (r, o) in &clipped {
        let (i0, i1) = (xs.binary_search(&r.x0).unwrap(), xs.binary_search(&r.x1).unwrap());
        let (j0, j1) = (ys.binary_search(&r.y0).unwrap(), ys.binary_search(&r.y1).unwrap());
        for j in j0..j1 {
            for i in i0..i1 {
                owner[j * nx + i] = Some(*o);
            }
        }
    }
    let mut out: BTreeMap<Option<T>, Cover> = BTreeMap::new();
    for j in 0..ny {
        for i in 0..nx {
            let (cx, cy) = ((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2);
            let k = sharers.iter().filter(|r| r.x0 <= cx && cx <= r.x1 && r.y0 <= cy && cy <= r.y1).count();
            let a = ((xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j])) as f64 / (k + 1) as f64;
            let c = out.entry(owner[j * nx + i]).or_default();
            c.area += a;
            c.sx += a * (xs[i] + xs[i + 1]) as f64 / 2.0;
            c.sy += a * (ys[j] + ys[j + 1]) as f64 / 2.0;
        }
    }
    out
}

/// Per net and level: drawn area (um^2) and edge length (um), for the netlist's comment.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Drawn {
    pub area_um2: f64,
    pub perimeter_um: f64,
}

/// The parasitic estimate of a drawing: capacitance between netlist nodes (farads; the ground
/// net stands for the substrate) with the parts it came from, the resistance network
/// ([`RNet`]), and what was drawn on each net.
pub struct Parasitics {
    pub ground: String,
    /// (node a, node b) with a < b -> [area, fringe, lateral] in farads.
    pub caps: BTreeMap<(String, String), [f64; 3]>,
    /// Net of each node that appears in `caps`.
    node_net: BTreeMap<String, String>,
    /// net -> level name -> drawn area and perimeter.
    pub drawn: BTreeMap<String, BTreeMap<String, Drawn>>,
    pub rnet: RNet,
    pub notes: Vec<String>,
}

impl Parasitics {
    /// No parasitics: every device terminal on its net's name, no cards (a block whose schematic
    /// view carries no wiring estimate, and the tests).
    pub fn none() -> Parasitics {
        Parasitics {
            ground: String::new(),
            caps: BTreeMap::new(),
            node_net: BTreeMap::new(),
            drawn: BTreeMap::new(),
            rnet: RNet::default(),
            notes: Vec::new(),
        }
    }

    /// The netlist node of a device terminal on a net.
    pub fn node(&self, net: &str, device: &str, role: Role) -> String {
        self.rnet.terminal(net, device, role)
    }

    /// Total estimated capacitance of a net to every other net and the substrate, farads.
    pub fn total(&self, net: &str) -> f64 {
        let on = |n: &String| self.node_net.get(n).map(|x| x == net).unwrap_or(false);
        self.caps.iter().filter(|((a, b), _)| on(a) || on(b)).map(|(_, c)| c.iter().sum::<f64>()).sum()
    }

    /// Total capacitance between two nets (either order), farads.
    #[cfg(test)]
    pub fn between(&self, a: &str, b: &str) -> f64 {
        let net = |n: &String| self.node_net.get(n).cloned().unwrap_or_default();
        self.caps
            .iter()
            .filter(|((x, y), _)| (net(x) == a && net(y) == b) || (net(x) == b && net(y) == a))
            .map(|(_, c)| c.iter().sum::<f64>())
            .sum()
    }

    /// Add `c` between two points of two nets, each given as netlist nodes with weights.
    fn add(&mut self, net_a: &str, a: &[(String, f64)], net_b: &str, b: &[(String, f64)], part: usize, c: f64) {
        if net_a == net_b || c == 0.0 {
            return;
        }
        for (na, wa) in a {
            for (nb, wb) in b {
                self.node_net.insert(na.clone(), net_a.to_string());
                self.node_net.insert(nb.clone(), net_b.to_string());
                let k = if na < nb { (na.clone(), nb.clone()) } else { (nb.clone(), na.clone()) };
                self.caps.entry(k).or_insert([0.0; 3])[part] += c * wa * wb;
            }
        }
    }

    /// Commented R and C cards for the simulation netlist (inside the block's subcircuit).
    pub fn spice_cards(&self) -> String {
        if self.ground.is_empty() {
            return String::new();
        }
        let mut s = String::new();
        s += "* Parasitic estimate of the drawn wiring (sro-gen views::estimate and views::rnet), from the\n";
        s += "* extraction input's shapes and the kit's ITF stack. Drawn per net (um2 / um of edge):\n";
        for (net, levels) in &self.drawn {
            let parts: Vec<String> =
                levels.iter().map(|(l, d)| format!("{l} {:.1}/{:.1}", d.area_um2, d.perimeter_um)).collect();
            s += &format!("*   {net}: {}\n", parts.join(", "));
        }
        for n in self.notes.iter().chain(self.rnet.notes.iter()) {
            s += &format!("* note: {n}\n");
        }
        s += &self.rnet.spice_cards();
        s += "* Capacitance: area (eps A / h to the shape below, or the substrate), edge fringe (Sakurai-Tamaru,\n";
        s += "* eps 1.40 (t/h)^0.222 per edge length) and same-level coupling (eps (t/s + (2/pi) ln(1 + 2x/s)) per\n";
        s += &format!("* facing length); the substrate is net {}. Each part is shared over its net's nodes by their DC\n", self.ground);
        s += "* potentials (views::estimate). Values: total $ area + fringe + lateral (fF).\n";
        // Cards under MIN_CARD are left out; their sum is stated.
        let (mut k, mut left, mut left_n) = (0, 0.0, 0);
        let mut body = String::new();
        for ((a, b), c) in &self.caps {
            let total: f64 = c.iter().sum();
            if total < MIN_CARD {
                left += total;
                left_n += 1;
                continue;
            }
            k += 1;
            body += &format!("Cest{k} {a} {b} {:.4e} $ {:.3} + {:.3} + {:.3}\n", total, c[0] * 1e15, c[1] * 1e15, c[2] * 1e15);
        }
        s += &format!("* {k} cards; {left_n} parts under {:.0} aF each, {:.4} fF in all, are left out.\n", MIN_CARD * 1e18, left * 1e15);
        s += &body;
        s
    }
}

/// Estimate the parasitics of `layout`: nets named from its metal texts and `marks`, device
/// terminals from `marks`; `ground` is the net that stands for the substrate.
pub fn estimate(t: &Tech, layout: &Layout, marks: &Marks, ground: &str) -> Result<Parasitics, String> {
    let prof = Profile::from_tech(t);
    let w = Wiring::build(t, layout, marks, ground)?;
    let rnet = RNet::build(t, layout, marks, &w)?;
    let mut est = Parasitics {
        ground: ground.to_string(),
        caps: BTreeMap::new(),
        node_net: BTreeMap::new(),
        drawn: BTreeMap::new(),
        rnet,
        notes: w.notes.clone(),
    };
    let levels = &w.levels;
    let shapes = &w.shapes;
    let index = &w.index;
    // The netlist node of a shape's net nearest to a point on it.
    let node = |est: &Parasitics, id: usize, p: Pt| est.rnet.attach(&w, id, p);
    let ground = vec![(w.ground.clone(), 1.0)];

    // Regions per (piece, level).
    let mut groups: BTreeMap<(usize, usize), Vec<usize>> = BTreeMap::new();
    for (id, (lv, _)) in shapes.iter().enumerate() {
        if w.source[id] {
            groups.entry((w.root[id], *lv)).or_default().push(id);
        }
    }
    let um = |nm: Nm| nm as f64 / 1000.0;
    for ((piece, lv), ids) in &groups {
        let Some(a) = w.net_of.get(piece).cloned() else { continue };
        let lvl = &levels[*lv];
        if !lvl.source() {
            continue;
        }
        let rects: Vec<Rect> = ids.iter().map(|&i| shapes[i].1).collect();
        let (runs, edges) = region(&rects);
        let d = est.drawn.entry(a.clone()).or_default().entry(lvl.name.clone()).or_default();
        d.area_um2 += runs.iter().map(|r| r.area_um2()).sum::<f64>();
        d.perimeter_um += edges.iter().map(|e| um(e.u1 - e.u0)).sum::<f64>();
        // The shape of this region under a point.
        let src = |p: Pt| ids.iter().copied().find(|&i| contains(&shapes[i].1, p)).unwrap_or(ids[0]);

        // Shapes of the levels below (higher ones painted last) or above (nearer ones last).
        let below = |area: &Rect| -> Vec<(Rect, (usize, usize))> {
            let mut v = Vec::new();
            for l2 in 0..*lv {
                for o in index[l2].near(area) {
                    v.push((shapes[o].1, (l2, o)));
                }
            }
            v
        };
        let above = |area: &Rect| -> Vec<(Rect, (usize, usize))> {
            let mut v = Vec::new();
            for l2 in (*lv + 1..levels.len()).rev() {
                for o in index[l2].near(area) {
                    v.push((shapes[o].1, (l2, o)));
                }
            }
            v
        };
        // Area term.
        for run in &runs {
            for (owner, cover) in paint(run, &below(run)) {
                let p = cover.at();
                let na = node(&est, src(p), p);
                let (b, nb, z_lo) = match owner {
                    None => (w.ground.clone(), ground.clone(), 0.0),
                    Some((l2, o)) => match w.net(o) {
                        Some(n) => (n.to_string(), node(&est, o, p), levels[l2].z1()),
                        None => continue,
                    },
                };
                est.add(&a, &na, &b, &nb, 0, cover.area * 1e-6 * prof.area_c(z_lo, lvl.z0));
            }
        }
        // Fringe and lateral terms, edge by edge.
        let w_down = (lvl.z0 * 1000.0).round() as Nm;
        let w_up = levels[*lv + 1..].iter().find(|l| l.source()).map(|l| ((l.z0 - lvl.z1()) * 1000.0).round() as Nm).unwrap_or(0);
        let reach = w_down.max(w_up);
        // Per edge stretch: the strips it fringes over, down and up (first all of them, so that
        // strips of one region that overlap, as at an inside corner, share the overlap).
        struct Stretch {
            at: Pt,
            down: Option<Rect>,
            up: Option<Rect>,
        }
        let mut stretches: Vec<Stretch> = Vec::new();
        for e in &edges {
            // Same-level shapes in the strip: (u0, u1, distance, width, id). Shapes of the same
            // net cut the strip too (they shield) but do not couple.
            let zone = e.strip(e.u0, e.u1, 0, reach);
            let mut cuts: Vec<(Nm, Nm, Nm, Nm, usize)> = Vec::new();
            for o in index[*lv].near(&zone) {
                let r = shapes[o].1;
                if overlap(&r, &zone).is_none() {
                    continue;
                }
                let (dist, u0, u1, width) = e.facing(&r);
                if dist >= 0 {
                    cuts.push((u0.max(e.u0), u1.min(e.u1), dist, width, o));
                }
            }
            let mut us: Vec<Nm> = cuts.iter().flat_map(|c| [c.0, c.1]).chain([e.u0, e.u1]).collect();
            us.sort_unstable();
            us.dedup();
            for span in us.windows(2) {
                let (u0, u1) = (span[0], span[1]);
                let nearest = cuts.iter().filter(|c| c.0 <= u0 && c.1 >= u1).min_by_key(|c| (c.2, c.4));
                let at = e.point((u0 + u1) / 2, -1);
                let stop = nearest.map(|c| c.2).unwrap_or(Nm::MAX);
                if let Some(&(_, _, dist, width, o)) = nearest {
                    if let Some(b) = w.net(o) {
                        let x = um(width).min(lvl.z0);
                        let c = prof.lateral_c(lvl.z0, lvl.t, um(dist), x) * um(u1 - u0);
                        let q = e.point((u0 + u1) / 2, dist);
                        let (na, nb) = (node(&est, src(at), at), node(&est, o, q));
                        est.add(&a, &na, b, &nb, 2, 0.5 * c);
                    }
                }
                let (down, up) = (w_down.min(stop), w_up.min(stop));
                stretches.push(Stretch {
                    at,
                    down: (down > 0).then(|| e.strip(u0, u1, 0, down)),
                    up: (up > 0).then(|| e.strip(u0, u1, 0, up)),
                });
            }
        }
        let downs: Vec<Rect> = stretches.iter().filter_map(|s| s.down).collect();
        let ups: Vec<Rect> = stretches.iter().filter_map(|s| s.up).collect();
        let others = |all: &[Rect], me: &Rect| -> Vec<Rect> { all.iter().filter(|r| *r != me && overlap(r, me).is_some()).copied().collect() };
        for st in &stretches {
            let na = node(&est, src(st.at), st.at);
            if let Some(strip) = st.down {
                for (owner, cover) in paint_shared(&strip, &below(&strip), &others(&downs, &strip)) {
                    let share = cover.area / w_down as f64 / 1000.0; // um of edge
                    let (b, nb, z_lo) = match owner {
                        None => (w.ground.clone(), ground.clone(), 0.0),
                        Some((l2, o)) => match w.net(o) {
                            Some(n) => (n.to_string(), node(&est, o, cover.at()), levels[l2].z1()),
                            None => continue,
                        },
                    };
                    est.add(&a, &na, &b, &nb, 1, share * prof.fringe_c(lvl.t, z_lo, lvl.z0));
                }
            }
            if let Some(strip) = st.up {
                for (owner, cover) in paint_shared(&strip, &above(&strip), &others(&ups, &strip)) {
                    let Some((l2, o)) = owner else { continue };
                    let Some(b) = w.net(o) else { continue };
                    // A sheet resting on this level's top (MIM on Metal5) is not above it.
                    if levels[l2].z0 <= lvl.z1() {
                        continue;
                    }
                    let share = cover.area / w_up as f64 / 1000.0;
                    let nb = node(&est, o, cover.at());
                    est.add(&a, &na, b, &nb, 1, share * prof.fringe_c(lvl.t, lvl.z1(), levels[l2].z0));
                }
            }
        }
    }
    Ok(est)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::NetMark;

    fn tech() -> Tech {
        Tech::from_env().unwrap_or_else(|e| panic!("{e}: set PDK_ROOT to run the estimate tests"))
    }

    fn marks(m: &[(&str, Metal, Rect)]) -> Marks {
        Marks { nets: m.iter().map(|(n, m, r)| NetMark { net: n.to_string(), metal: *m, rect: *r }).collect(), devices: vec![] }
    }

    const EPS0: f64 = 8.8541878128e-18; // F/um

    #[test]
    fn lone_plate_by_hand() {
        // A 20 x 20 um TopMetal2 plate alone. Hand calculation from sg13g2_typ.itf: below
        // TopMetal2 lie oxTopMetal1 4.8, ox5 1.34, ox4/ox3/ox2 1.03, ox1 0.92, dummyOx 0.64 (er
        // 4.1), nitride 0.04 (6.5), fox 0.4 (3.95), Trench 0.4 (8.85): h = 11.63 um,
        // sum t/er = 10.79/4.1 + 0.04/6.5 + 0.4/3.95 + 0.4/8.85; TopMetal2 is 3.0 um thick.
        let t = tech();
        let (h, sum) = (11.63, 10.79 / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85);
        let eps = h / sum;
        let area = EPS0 * eps / h * 400.0;
        let fringe = EPS0 * eps * 1.40 * (3.0f64 / h).powf(0.222) * 80.0;
        let mut l = Layout::new();
        let r = Rect::new(0, 0, 20_000, 20_000);
        l.rect(Metal::TM2.drawing(&t), r);
        let e = estimate(&t, &l, &marks(&[("a", Metal::TM2, r)]), "VSS").unwrap();
        let c = e.caps[&("VSS".to_string(), "a".to_string())];
        assert!((c[0] / area - 1.0).abs() < 1e-9, "area {} vs {area}", c[0]);
        assert!((c[1] / fringe - 1.0).abs() < 1e-9, "fringe {} vs {fringe}", c[1]);
        assert_eq!(c[2], 0.0);
        // About 1.27 fF of area and 3.07 fF of fringe.
        assert!((area * 1e15 - 1.272).abs() < 0.01 && (fringe * 1e15 - 3.066).abs() < 0.01, "{area} {fringe}");
    }

    #[test]
    fn inside_corner_is_counted_once() {
        // An L of two TopMetal2 bars, 40 x 4 um each, over nothing. Its edge is 160 um long; at the
        // inside corner the two fringe strips (11.63 um wide: TopMetal2's height) overlap in an
        // 11.63 um square, which each takes half of, so the fringe is that of 160 - 11.63 um of
        // edge; the area is 2 * 160 - 16 = 304 um^2 (heights and permittivity as in
        // lone_plate_by_hand).
        let t = tech();
        let (h, sum) = (11.63, 10.79 / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85);
        let eps = h / sum;
        let area = EPS0 * eps / h * 304.0;
        let fringe = EPS0 * eps * 1.40 * (3.0f64 / h).powf(0.222) * (160.0 - h);
        let mut l = Layout::new();
        let (a, b) = (Rect::new(0, 0, 40_000, 4_000), Rect::new(0, 0, 4_000, 40_000));
        l.rect(Metal::TM2.drawing(&t), a);
        l.rect(Metal::TM2.drawing(&t), b);
        let e = estimate(&t, &l, &marks(&[("a", Metal::TM2, a)]), "VSS").unwrap();
        let c = e.caps[&("VSS".to_string(), "a".to_string())];
        assert!((c[0] / area - 1.0).abs() < 1e-9, "area {} vs {area}", c[0]);
        assert!((c[1] / fringe - 1.0).abs() < 1e-6, "fringe {} vs {fringe}", c[1]);
    }

    #[test]
    fn plate_over_plate_by_hand() {
        // A 10 x 10 um Metal3 plate (net a) centred over a 20 x 20 um Metal2 plate (net b). The
        // gap is ox2 (1.03 um, er 4.1) less Metal2's 0.49 um: 0.54 um. Metal3's fringe strips
        // (3.43 um wide: Metal3's height) lie over Metal2 all round, so a sees only b:
        // C_ab = eps0 4.1 (100 / 0.54 + 40 * 1.40 (0.49 / 0.54)^0.222). Metal2's up-fringe strip
        // (outside its edge) has nothing above it.
        let t = tech();
        let mut l = Layout::new();
        let (ra, rb) = (Rect::new(5_000, 5_000, 15_000, 15_000), Rect::new(0, 0, 20_000, 20_000));
        l.rect(Metal::M3.drawing(&t), ra);
        l.rect(Metal::M2.drawing(&t), rb);
        let e = estimate(&t, &l, &marks(&[("a", Metal::M3, ra), ("b", Metal::M2, rb)]), "VSS").unwrap();
        let hand = EPS0 * 4.1 * (100.0 / 0.54 + 40.0 * 1.40 * (0.49f64 / 0.54).powf(0.222));
        assert!((e.between("a", "b") / hand - 1.0).abs() < 1e-9, "{} vs {hand}", e.between("a", "b"));
        assert_eq!(e.between("a", "VSS"), 0.0);
        assert!(e.between("b", "VSS") > 0.0);
        // About 6.72 fF of area and 1.99 fF of fringe.
        assert!((hand * 1e15 - 8.71).abs() < 0.02, "{hand}");
    }

    #[test]
    fn parallel_lines_by_hand() {
        // Two Metal2 lines, 10 um long and 1 um wide, 0.5 um apart, inside ox2 (er 4.1), 0.49 um
        // thick, 2.40 um above the substrate (so x = 1 um, the lines' width):
        // C_ab = eps0 4.1 (0.49/0.5 + (2/pi) ln(1 + 2 * 1/0.5)) * 10 um, about 0.73 fF.
        let t = tech();
        let mut l = Layout::new();
        let (ra, rb) = (Rect::new(0, 0, 10_000, 1_000), Rect::new(0, 1_500, 10_000, 2_500));
        l.rect(Metal::M2.drawing(&t), ra);
        l.rect(Metal::M2.drawing(&t), rb);
        let e = estimate(&t, &l, &marks(&[("a", Metal::M2, ra), ("b", Metal::M2, rb)]), "VSS").unwrap();
        let hand = EPS0 * 4.1 * (0.49 / 0.5 + 2.0 / std::f64::consts::PI * 5.0f64.ln()) * 10.0;
        assert!((e.between("a", "b") / hand - 1.0).abs() < 1e-9, "{} vs {hand}", e.between("a", "b"));
        assert!((hand * 1e15 - 0.728).abs() < 0.005, "{hand}");
    }

    #[test]
    fn nets_follow_vias_and_a_short_is_reported() {
        let t = tech();
        let mut l = Layout::new();
        let m2 = Rect::new(0, 0, 5_000, 1_000);
        let m3 = Rect::new(4_000, 0, 5_000, 8_000);
        l.rect(Metal::M2.drawing(&t), m2);
        l.rect(Metal::M3.drawing(&t), m3);
        l.rect(via_rule(&t, Metal::M2).layer, Rect::new(4_400, 400, 4_600, 600));
        let e = estimate(&t, &l, &marks(&[("a", Metal::M2, m2)]), "VSS").unwrap();
        assert!(e.drawn["a"].contains_key("Metal3"), "the via joins the Metal3 line to net a");
        let e = estimate(&t, &l, &marks(&[("a", Metal::M2, m2), ("b", Metal::M3, m3)]), "VSS").unwrap();
        assert!(e.notes.iter().any(|n| n.contains("a, b")), "{:?}", e.notes);
    }
}
