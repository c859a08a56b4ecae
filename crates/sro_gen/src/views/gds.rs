//! GDS writer (gds21); fixed dates so a rerun is byte-identical.
//!
//! A flat layout is one top struct ([`to_library`]). A cell hierarchy ([`cell_library`]) is one
//! struct per distinct cell, children before the cells that place them (the order of
//! Cell::cells), each holding its own shapes, then its own texts, then one SREF per placement
//! with the placement's origin and orientation (STRANS: reflection about the x axis, then the
//! angle; none for R0).

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem};
use sg13g2_tech::{Cell, Geom, Layout, Orient, Pt};

/// A fixed timestamp (2026-01-01 00:00:00, stored as GDSII's years-since-1900).
const FIXED_DATE: [i16; 6] = [126, 1, 1, 0, 0, 0];

fn gds_pt(p: Pt) -> Result<GdsPoint, String> {
    let c = |v: i64| i32::try_from(v).map_err(|_| format!("coordinate {v} nm overflows GDS"));
    Ok(GdsPoint::new(c(p.x)?, c(p.y)?))
}

/// A layout's shapes (boundaries), then its texts.
fn elems(layout: &Layout) -> Result<Vec<GdsElement>, String> {
    let mut out = Vec::with_capacity(layout.shapes.len() + layout.texts.len());
    for s in &layout.shapes {
        let mut pts: Vec<Pt> = match &s.geom {
            Geom::Rect(r) => {
                vec![Pt { x: r.x0, y: r.y0 }, Pt { x: r.x1, y: r.y0 }, Pt { x: r.x1, y: r.y1 }, Pt { x: r.x0, y: r.y1 }]
            }
            Geom::Poly(p) => p.clone(),
        };
        // gds21 does not close polygons: repeat the first point.
        pts.push(pts[0]);
        let xy = pts.into_iter().map(gds_pt).collect::<Result<Vec<_>, _>>()?;
        out.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: s.layer.layer,
            datatype: s.layer.datatype,
            xy,
            ..Default::default()
        }));
    }
    for t in &layout.texts {
        out.push(GdsElement::GdsTextElem(GdsTextElem {
            string: t.text.clone(),
            layer: t.layer.layer,
            texttype: t.layer.datatype,
            xy: gds_pt(t.at)?,
            ..Default::default()
        }));
    }
    Ok(out)
}

/// The STRANS of an orientation: none for R0.
#[cfg_attr(not(test), allow(dead_code))] // no cell function draws a hierarchy yet; the tests do
fn strans(o: Orient) -> Option<GdsStrans> {
    (o != Orient::R0).then(|| GdsStrans {
        reflected: o.reflected(),
        abs_mag: false,
        abs_angle: false,
        mag: None,
        angle: (o.angle_deg() != 0).then_some(o.angle_deg() as f64),
    })
}

pub fn to_library(top: &str, layout: &Layout) -> Result<GdsLibrary, String> {
    let mut cell = GdsStruct::new(top);
    cell.elems = elems(layout)?;
    let mut lib = GdsLibrary::new(top);
    lib.structs.push(cell);
    lib.set_all_dates(&FIXED_DATE);
    Ok(lib)
}

/// A cell hierarchy as a library named after the top cell: one struct per distinct cell,
/// children first. Refused: what Cell::cells refuses.
#[cfg_attr(not(test), allow(dead_code))] // no cell function draws a hierarchy yet; the tests do
pub fn cell_library(top: &Cell) -> Result<GdsLibrary, String> {
    let mut lib = GdsLibrary::new(&top.name);
    for c in top.cells()? {
        let mut s = GdsStruct::new(&c.name);
        s.elems = elems(&c.layout)?;
        for i in &c.insts {
            s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: i.cell.name.clone(),
                xy: gds_pt(i.at)?,
                strans: strans(i.orient),
                ..Default::default()
            }));
        }
        lib.structs.push(s);
    }
    lib.set_all_dates(&FIXED_DATE);
    Ok(lib)
}

fn lib_bytes(lib: &GdsLibrary) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    lib.write(&mut bytes).map_err(|e| format!("GDS write failed: {e:?}"))?;
    Ok(bytes)
}

/// The GDS stream of one flat top cell, in memory (the caller writes it with the other views).
pub fn to_bytes(top: &str, layout: &Layout) -> Result<Vec<u8>, String> {
    lib_bytes(&to_library(top, layout)?)
}

/// The GDS stream of a cell hierarchy, in memory.
#[cfg_attr(not(test), allow(dead_code))] // no cell function draws a hierarchy yet; the tests do
pub fn cell_bytes(top: &Cell) -> Result<Vec<u8>, String> {
    lib_bytes(&cell_library(top)?)
}
