//! Abstract view (lef21): macro outline, pins as rectangles on their metal (with the direction
//! and use of the block's declared ports), and obstructions. Rectangles only: lef21 pre.2 cannot write PATH shapes.
//!
//! Obstructions (OBS), per routing metal, all read from the drawn layout and the kit's rules:
//! * **Keep-outs over the spirals** on every metal: the IND.drawing markers. Metal of another net
//!   under or over a spiral couples into it and costs it Q, so nothing may be routed there. Markers
//!   closer than twice the kit's spiral clearance (TM2_bR, the margin each marker keeps around its
//!   turns) share one keep-out box: a channel between two spirals lies in the field of both.
//! * **The real metal** outside the keep-outs, as a coarse cover: shapes whose gap could not hold
//!   a wire of another net (less than twice the layer's minimum spacing plus its minimum width)
//!   are merged into their common bounding box, repeated until no two boxes are that close.
//!   Every drawn shape lies inside a box, so the cover is honest; it only hides gaps that the
//!   router could not use anyway, and the odd corner of an L-shaped run.
//! * **Room at each pin:** on a pin's own metal, the cover and the keep-outs stay out of a frame
//!   around the pin, one minimum width plus one minimum spacing of that metal wide: room for the
//!   router to land on the pin. What this uncovers is only metal that touches the pin, i.e. the
//!   pin's own net (its lead, the spiral's port stub); other metal in the frame stays obstructed,
//!   clipped to it. No wire of another net fits in the frame (it would need the spacing on both
//!   sides). Beyond the frame, the keep-outs also stand back by one spacing from the straight
//!   minimum-width wires along the pin's centre lines that run outside them, for three minimum
//!   pitches: TopMetal2 is the top routing metal, so OpenROAD reaches outp/outn only by such a wire
//!   on TopMetal2, and their pins abut a spiral's marker. The sliver this opens inside a marker
//!   ends one spacing plus half a minimum width from the pin's centre line, so a wire of any net
//!   that keeps its spacing from it stays outside the marker (a pin is at least one minimum width
//!   wide); drawn metal in it stays obstructed.

use crate::block::Port;
use crate::cells::Pin;
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPoint, LefPort, LefShape,
};
use sg13g2_tech::draw::Metal;
use sg13g2_tech::{Geom, Layout, Nm, Pt, Rect, Tech};

fn dec(v: Nm) -> LefDecimal {
    LefDecimal::new(v, 3)
}

fn rect(r: &Rect, origin: (Nm, Nm)) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(dec(r.x0 - origin.0), dec(r.y0 - origin.1)),
        LefPoint::new(dec(r.x1 - origin.0), dec(r.y1 - origin.1)),
    ))
}

/// The kit's minimum spacing of a metal (the rule that keeps other nets away from a pin).
fn min_space(t: &Tech, m: Metal) -> Nm {
    t.nm(match m {
        Metal::M1 => "M1_b",
        Metal::M2 | Metal::M3 | Metal::M4 | Metal::M5 => "Mn_b",
        Metal::TM1 => "TM1_b",
        Metal::TM2 => "TM2_b",
    })
}

fn contains(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x0 && a.y0 <= b.y0 && b.x1 <= a.x1 && b.y1 <= a.y1
}

/// Overlap or a shared edge: touching metal is one net.
fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn clip(a: &Rect, b: &Rect) -> Option<Rect> {
    a.intersects(b).then(|| Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1)))
}

/// `a` minus `b`, as up to four rectangles.
fn minus(a: Rect, b: &Rect) -> Vec<Rect> {
    if !a.intersects(b) {
        return vec![a];
    }
    let mut out = Vec::new();
    let (ym0, ym1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    for r in [
        Rect { x0: a.x0, y0: a.y0, x1: a.x1, y1: b.y0 },
        Rect { x0: a.x0, y0: b.y1, x1: a.x1, y1: a.y1 },
        Rect { x0: a.x0, y0: ym0, x1: b.x0, y1: ym1 },
        Rect { x0: b.x1, y0: ym0, x1: a.x1, y1: ym1 },
    ] {
        if r.x0 < r.x1 && r.y0 < r.y1 {
            out.push(r);
        }
    }
    out
}

/// Rectangles that cover a simple polygon: one per horizontal slab between successive vertex
/// ordinates and per inside interval, widened to the extreme x its (possibly 45-degree) edges
/// reach inside the slab.
fn poly_cover(p: &[Pt]) -> Vec<Rect> {
    let mut ys: Vec<Nm> = p.iter().map(|q| q.y).collect();
    ys.sort_unstable();
    ys.dedup();
    let mut out = Vec::new();
    for w in ys.windows(2) {
        let (ya, yb) = (w[0], w[1]);
        let mut xs: Vec<(i128, Nm, Nm)> = Vec::new();
        for i in 0..p.len() {
            let (a, b) = (p[i], p[(i + 1) % p.len()]);
            let (lo, hi) = if a.y < b.y { (a, b) } else { (b, a) };
            if lo.y == hi.y || lo.y > ya || hi.y < yb {
                continue;
            }
            // x at ya and yb, rounded outwards (the points are on the grid; 45-degree sides are exact).
            let at = |y: Nm| ((hi.x - lo.x) as i128 * (y - lo.y) as i128, (hi.y - lo.y) as i128);
            let (na, d) = at(ya);
            let (nb, _) = at(yb);
            let xa = lo.x as i128 + na.div_euclid(d);
            let xb = lo.x as i128 + nb.div_euclid(d);
            let ceil = |n: i128| lo.x as i128 + n.div_euclid(d) + (n.rem_euclid(d) != 0) as i128;
            let (xmin, xmax) = (xa.min(xb) as Nm, ceil(na).max(ceil(nb)) as Nm);
            xs.push((xa + xb, xmin, xmax));
        }
        xs.sort_unstable();
        for pair in xs.chunks_exact(2) {
            out.push(Rect::new(pair[0].1, ya, pair[1].2, yb));
        }
    }
    out
}

fn shape_rects(g: &Geom) -> Vec<Rect> {
    match g {
        Geom::Rect(r) => vec![*r],
        Geom::Poly(p) => poly_cover(p),
    }
}

/// Merge rectangles closer than `gap` (along both axes) into their bounding boxes, until no two
/// boxes are that close.
fn cluster(mut rs: Vec<Rect>, gap: Nm) -> Vec<Rect> {
    let h = (gap + 1) / 2;
    loop {
        let n = rs.len();
        let mut parent: Vec<usize> = (0..n).collect();
        fn root(p: &mut [usize], mut i: usize) -> usize {
            while p[i] != i {
                p[i] = p[p[i]];
                i = p[i];
            }
            i
        }
        for i in 0..n {
            for j in i + 1..n {
                if rs[i].grow(h).intersects(&rs[j].grow(h)) {
                    let (a, b) = (root(&mut parent, i), root(&mut parent, j));
                    parent[a.max(b)] = a.min(b);
                }
            }
        }
        let mut boxes: Vec<Option<Rect>> = vec![None; n];
        for i in 0..n {
            let r = root(&mut parent, i);
            boxes[r] = Some(boxes[r].map_or(rs[i], |b| b.union(&rs[i])));
        }
        let merged: Vec<Rect> = boxes.into_iter().flatten().collect();
        if merged.len() == n {
            return merged;
        }
        rs = merged;
    }
}

/// Drop rectangles inside another one; sort for a stable file.
fn tidy(mut rs: Vec<Rect>) -> Vec<Rect> {
    rs.sort_by_key(|r| (r.y0, r.x0, r.y1, r.x1));
    rs.dedup();
    let keep: Vec<bool> = (0..rs.len()).map(|i| !(0..rs.len()).any(|j| j != i && contains(&rs[j], &rs[i]))).collect();
    rs.into_iter().zip(keep).filter(|(_, k)| *k).map(|(r, _)| r).collect()
}

fn carve(rs: Vec<Rect>, hole: &Rect) -> Vec<Rect> {
    rs.into_iter().flat_map(|r| minus(r, hole)).collect()
}

/// The straight access wires of a pin: minimum-width wires along its centre lines, from its frame
/// outwards (west, east, south, north), `len` long.
fn access_wires(pin: &Rect, frame: &Rect, width: Nm, len: Nm) -> [Rect; 4] {
    let (cx, cy) = (pin.cx(), pin.cy());
    let (lo, hi) = (width / 2, width - width / 2);
    [
        Rect::new(frame.x0 - len, cy - lo, frame.x0, cy + hi),
        Rect::new(frame.x1, cy - lo, frame.x1 + len, cy + hi),
        Rect::new(cx - lo, frame.y0 - len, cx + hi, frame.y0),
        Rect::new(cx - lo, frame.y1, cx + hi, frame.y1 + len),
    ]
}

/// The obstructions of one metal (layout coordinates): keep-outs and real-metal cover, with room
/// at the pins on that metal.
fn obstructions(t: &Tech, layout: &Layout, m: Metal, keepouts: &[Rect], pins: &[Pin]) -> Vec<Rect> {
    let layer = m.drawing(t);
    let (space, width) = (min_space(t, m), m.min_width(t));
    let drawn: Vec<Rect> = layout.shapes.iter().filter(|s| s.layer == layer).flat_map(|s| shape_rects(&s.geom)).collect();
    let outside: Vec<Rect> = drawn.iter().filter(|r| !keepouts.iter().any(|k| contains(k, r))).copied().collect();
    let mut cover = cluster(outside, 2 * space + width);
    let mut keep = keepouts.to_vec();
    let room = space + width;
    // OpenROAD probes a pin's planar access with a wire about three track pitches long; give it
    // three minimum pitches beyond the frame.
    let probe = 3 * room;
    let on_m: Vec<&Pin> = pins.iter().filter(|p| p.metal == m).collect();
    let mut back = Vec::new();
    for p in &on_m {
        let frame = p.rect.grow(room);
        cover = carve(cover, &frame);
        keep = carve(keep, &frame);
        // Inside the frame, drawn metal that does not touch the pin stays obstructed.
        back.extend(drawn.iter().filter(|r| !touches(r, &p.rect)).filter_map(|r| clip(r, &frame)));
        // Along each access wire that stays outside the keep-outs, the keep-outs stand back by the
        // spacing, so the pin's own wire may pass along the edge of a spiral's marker; drawn metal
        // there stays obstructed. A wire that would run into a keep-out opens nothing.
        for wire in access_wires(&p.rect, &frame, width, probe) {
            if keepouts.iter().any(|k| k.intersects(&wire)) {
                continue;
            }
            let envelope = wire.grow(space);
            keep = carve(keep, &envelope);
            back.extend(drawn.iter().filter_map(|r| clip(r, &envelope)).flat_map(|r| minus(r, &frame)));
        }
    }
    cover.extend(keep);
    cover.extend(back);
    tidy(cover)
}

/// lef21 3.0.0-pre.2 writes the macro header as `MACRO name ;`. LEF 5.8 has no semicolon there,
/// and the LEF parser used by OpenROAD stops at it (LEFPARS-1) and discards the whole macro. Write
/// `MACRO name`; a fixed lef21 leaves nothing to correct.
fn fix_lef21(text: &str, top: &str) -> Result<String, String> {
    let wrong = format!("MACRO {top} ;");
    let mut found = false;
    let out: Vec<String> = text
        .lines()
        .map(|l| {
            if l.trim_end() == wrong {
                found = true;
                format!("MACRO {top}")
            } else {
                l.to_string()
            }
        })
        .collect();
    if !found && !text.lines().any(|l| l.trim_end() == format!("MACRO {top}")) {
        return Err(format!("LEF write: no MACRO {top} line in lef21's output"));
    }
    Ok(out.join("\n") + "\n")
}

/// The LEF of the macro `top`: its outline, its pins in the order of `pins`, each with the
/// direction and use of its port in `ports` (the block's declaration; a pin without a declared
/// port is refused), and the obstructions.
pub fn text(t: &Tech, top: &str, layout: &Layout, pins: &[Pin], ports: &[Port]) -> Result<String, String> {
    let bbox = layout.bbox().ok_or("empty layout")?;
    let origin = (bbox.x0, bbox.y0);
    let mut mac = LefMacro::new(top);
    mac.class = Some(LefMacroClass::Block { tp: None });
    // The GDS cell's origin is not its lower-left corner, which is the macro's origin. FOREIGN
    // gives the macro origin in the GDS cell's coordinates, so that a GDS merge after a DEF
    // placement (KLayout, as ORFS does it) lands the GDS where the LEF is.
    mac.foreign = Some(LefForeign {
        cell_name: top.to_string(),
        pt: Some(LefPoint::new(dec(origin.0), dec(origin.1))),
        orient: None,
    });
    mac.origin = Some(LefPoint::new(dec(0), dec(0)));
    mac.size = Some((dec(bbox.w()), dec(bbox.h())));
    for p in pins {
        let port = ports.iter().find(|d| d.name == p.name).ok_or_else(|| format!("LEF write: pin {} is not a declared port", p.name))?;
        mac.pins.push(LefPin {
            name: p.name.clone(),
            direction: Some(port.direction.clone()),
            use_: Some(port.use_),
            ports: vec![LefPort {
                class: None,
                layers: vec![LefLayerGeometries {
                    layer_name: p.metal.name().to_string(),
                    geometries: vec![rect(&p.rect, origin)],
                    ..Default::default()
                }],
            }],
            ..Default::default()
        });
    }
    let ind = t.layer("IND.drawing");
    let markers: Vec<Rect> = layout.shapes.iter().filter(|s| s.layer == ind).map(|s| s.geom.bbox()).collect();
    let keepouts = tidy(cluster(markers, 2 * t.nm("TM2_bR")));
    for m in Metal::ALL {
        let obs = obstructions(t, layout, m, &keepouts, pins);
        if !obs.is_empty() {
            mac.obs.push(LefLayerGeometries {
                layer_name: m.name().to_string(),
                geometries: obs.iter().map(|r| rect(r, origin)).collect(),
                ..Default::default()
            });
        }
    }
    let mut lib = LefLibrary::default();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.macros.push(mac);
    let s = lib.to_string().map_err(|e| format!("LEF write failed: {e:?}"))?;
    fix_lef21(&s, top)
}

#[cfg(test)]
mod tests {
    use super::*;
    use lef21::{LefPinDirection, LefPinUse};
    use sg13g2_tech::pt;

    fn tech() -> Tech {
        Tech::from_env().unwrap_or_else(|e| panic!("{e}: set PDK_ROOT to run the LEF tests"))
    }

    /// A small block: Metal1 fingers with a pin on the ring below them, a Metal3 line with its
    /// pin at the bottom edge, and a TopMetal2 octagon in an IND marker whose lead leaves the
    /// marker into a pin just below it.
    fn block(t: &Tech) -> (Layout, Vec<Pin>) {
        let mut l = Layout::new();
        let m1 = Metal::M1.drawing(t);
        for i in 0..6 {
            l.rect(m1, Rect::new(1000 + i * 500, 2000, 1160 + i * 500, 6000));
        }
        l.rect(m1, Rect::new(800, 1000, 4000, 1400));
        l.rect(Metal::M3.drawing(t), Rect::new(2000, 0, 2300, 8000));
        let oct = vec![pt(20000, 40000), pt(40000, 40000), pt(50000, 50000), pt(50000, 70000), pt(40000, 80000), pt(20000, 80000), pt(10000, 70000), pt(10000, 50000)];
        l.poly(Metal::TM2.drawing(t), oct);
        l.rect(Metal::TM2.drawing(t), Rect::new(28000, 30000, 32000, 40000));
        l.rect(t.layer("IND.drawing"), Rect::new(5000, 35000, 55000, 85000));
        let pins = vec![
            Pin::new("a", Metal::M1, Rect::new(2000, 1000, 2600, 1400)),
            Pin::new("b", Metal::M3, Rect::new(2000, 0, 2300, 600)),
            Pin::new("c", Metal::TM2, Rect::new(28000, 31000, 32000, 35000)),
        ];
        (l, pins)
    }

    /// The small block's declared ports (declared in another order than the pins are drawn).
    fn ports() -> Vec<Port> {
        let port = |name: &str, direction, use_| Port { name: name.into(), direction, use_, what: String::new() };
        vec![
            port("c", LefPinDirection::Output { tristate: false }, LefPinUse::Analog),
            port("a", LefPinDirection::Inout, LefPinUse::Ground),
            port("b", LefPinDirection::Input, LefPinUse::Signal),
        ]
    }

    /// OBS rectangles per layer, read back from the text (macro coordinates, nm).
    fn obs_of(lef: &str) -> Vec<(String, Rect)> {
        let mut out = Vec::new();
        let mut layer = String::new();
        let mut in_obs = false;
        for line in lef.lines().map(str::trim) {
            if line.starts_with("OBS") {
                in_obs = true;
            } else if in_obs && line.starts_with("LAYER") {
                layer = line.split_whitespace().nth(1).unwrap().to_string();
            } else if in_obs && line.starts_with("RECT") {
                let v: Vec<Nm> = line.split_whitespace().skip(1).take(4).map(|s| (s.parse::<f64>().unwrap() * 1000.0).round() as Nm).collect();
                out.push((layer.clone(), Rect::new(v[0], v[1], v[2], v[3])));
            } else if line.starts_with("END") && line.split_whitespace().count() == 1 {
                in_obs = false;
            }
        }
        out
    }

    #[test]
    fn macro_header_parses_as_lef58() {
        let t = tech();
        let (l, pins) = block(&t);
        let lef = text(&t, "blk", &l, &pins, &ports()).unwrap();
        assert!(lef.lines().any(|s| s.trim_end() == "MACRO blk"), "{lef}");
        assert!(!lef.contains("MACRO blk ;"));
        assert!(lef.contains("FOREIGN blk"));
    }

    #[test]
    fn pins_take_direction_and_use_from_the_declaration_in_drawing_order() {
        let t = tech();
        let (l, pins) = block(&t);
        let lef = text(&t, "blk", &l, &pins, &ports()).unwrap();
        let heads: Vec<String> = lef
            .lines()
            .map(str::trim)
            .filter(|s| s.starts_with("PIN ") || s.starts_with("DIRECTION") || s.starts_with("USE"))
            .map(|s| s.trim_end_matches(';').trim().to_string())
            .collect();
        let want = ["PIN a", "DIRECTION INOUT", "USE GROUND", "PIN b", "DIRECTION INPUT", "USE SIGNAL", "PIN c", "DIRECTION OUTPUT", "USE ANALOG"];
        assert_eq!(heads, want, "{lef}");
        // A drawn pin that is not declared has no direction or use to write.
        let mut few = ports();
        few.retain(|p| p.name != "b");
        let e = text(&t, "blk", &l, &pins, &few).unwrap_err();
        assert!(e.contains("pin b is not a declared port"), "{e}");
    }

    #[test]
    fn obstructions_cover_metal_and_keepouts_but_clear_the_pins() {
        let t = tech();
        let (l, pins) = block(&t);
        let o = l.bbox().unwrap();
        let lef = text(&t, "blk", &l, &pins, &ports()).unwrap();
        let obs: Vec<(String, Rect)> = obs_of(&lef).into_iter().map(|(n, r)| (n, r.shift(o.x0, o.y0))).collect();
        let ind = t.layer("IND.drawing");
        let marker = l.shapes.iter().find(|s| s.layer == ind).unwrap().geom.bbox();
        for m in Metal::ALL {
            let on: Vec<Rect> = obs.iter().filter(|(n, _)| n == m.name()).map(|(_, r)| *r).collect();
            let (space, width) = (min_space(&t, m), m.min_width(&t));
            let drawn: Vec<Rect> = l.shapes.iter().filter(|s| s.layer == m.drawing(&t)).flat_map(|s| shape_rects(&s.geom)).collect();
            let covered = |r: Rect, gaps: &[Rect]| {
                let mut left = vec![r];
                for c in on.iter().chain(gaps.iter()) {
                    left = left.into_iter().flat_map(|x| minus(x, c)).collect();
                }
                left
            };
            let (mut frames, mut envelopes) = (Vec::new(), Vec::new());
            for p in pins.iter().filter(|p| p.metal == m) {
                // Within the pin's frame, obstructions only over drawn metal that does not touch the pin.
                let frame = p.rect.grow(space + width);
                assert!(on.iter().all(|r| !r.intersects(&p.rect)), "{}: OBS over pin {}", m.name(), p.name);
                for r in on.iter().filter_map(|r| clip(r, &frame)) {
                    assert!(drawn.iter().any(|d| !touches(d, &p.rect) && contains(d, &r)), "{}: OBS {r:?} in the frame of {}", m.name(), p.name);
                }
                frames.push(frame);
                for wire in access_wires(&p.rect, &frame, width, 3 * (space + width)) {
                    // The access wire's path stays obstructed inside the marker.
                    if let Some(k) = clip(&marker, &wire) {
                        assert!(covered(k, &[]).is_empty(), "{}: access path {wire:?} opens the keep-out", m.name());
                    }
                    envelopes.push(wire.grow(space));
                }
            }
            // Everything drawn is covered outside the frames; the keep-out also outside the envelopes.
            for r in &drawn {
                let left = covered(*r, &frames);
                assert!(left.is_empty(), "{}: {r:?} not covered: {left:?}", m.name());
            }
            let gaps: Vec<Rect> = frames.iter().chain(envelopes.iter()).copied().collect();
            let left = covered(marker, &gaps);
            assert!(left.is_empty(), "{}: keep-out not covered: {left:?}", m.name());
            // An access wire into the marker was checked above; the open slivers beside it are one spacing wide.
        }
    }

    #[test]
    fn close_spirals_share_one_keepout() {
        let t = tech();
        let (mut l, pins) = block(&t);
        // A second marker 4 um right of the first: no channel between two spirals.
        l.rect(t.layer("IND.drawing"), Rect::new(59000, 35000, 109000, 85000));
        let lef = text(&t, "blk", &l, &pins, &ports()).unwrap();
        let o = l.bbox().unwrap();
        let gap = Rect::new(55000, 70000, 59000, 85000).shift(-o.x0, -o.y0);
        for m in Metal::ALL {
            assert!(obs_of(&lef).iter().any(|(n, r)| n == m.name() && contains(r, &gap)), "{}: channel open", m.name());
        }
    }

    #[test]
    fn polygon_cover_holds_the_octagon() {
        let oct = vec![pt(0, 0), pt(10, 0), pt(20, 10), pt(20, 20), pt(10, 30), pt(0, 30)];
        let c = poly_cover(&oct);
        assert_eq!(c, vec![Rect::new(0, 0, 20, 10), Rect::new(0, 10, 20, 20), Rect::new(0, 20, 20, 30)]);
        let u = vec![pt(0, 0), pt(30, 0), pt(30, 10), pt(20, 10), pt(20, 5), pt(10, 5), pt(10, 10), pt(0, 10)];
        assert_eq!(poly_cover(&u), vec![Rect::new(0, 0, 30, 5), Rect::new(0, 5, 10, 10), Rect::new(20, 5, 30, 10)]);
    }
}
