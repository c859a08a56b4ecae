//! GDS writer (gds21). One flat top cell; fixed dates so a rerun is byte-identical.

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use sg13g2_tech::{Geom, Layout, Pt};

/// A fixed timestamp (2026-01-01 00:00:00, stored as GDSII's years-since-1900).
const FIXED_DATE: [i16; 6] = [126, 1, 1, 0, 0, 0];

fn gds_pt(p: Pt) -> Result<GdsPoint, String> {
    let c = |v: i64| i32::try_from(v).map_err(|_| format!("coordinate {v} nm overflows GDS"));
    Ok(GdsPoint::new(c(p.x)?, c(p.y)?))
}

pub fn to_library(top: &str, layout: &Layout) -> Result<GdsLibrary, String> {
    let mut cell = GdsStruct::new(top);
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
        cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: s.layer.layer,
            datatype: s.layer.datatype,
            xy,
            ..Default::default()
        }));
    }
    for t in &layout.texts {
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: t.text.clone(),
            layer: t.layer.layer,
            texttype: t.layer.datatype,
            xy: gds_pt(t.at)?,
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new(top);
    lib.structs.push(cell);
    lib.set_all_dates(&FIXED_DATE);
    Ok(lib)
}

/// The GDS stream of one flat top cell, in memory (the caller writes it with the other views).
pub fn to_bytes(top: &str, layout: &Layout) -> Result<Vec<u8>, String> {
    let lib = to_library(top, layout)?;
    let mut bytes = Vec::new();
    lib.write(&mut bytes).map_err(|e| format!("GDS write failed: {e:?}"))?;
    Ok(bytes)
}
