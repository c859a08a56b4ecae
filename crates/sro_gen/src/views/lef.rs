//! Abstract view (lef21): macro size, pins as rectangles on their metal, and per-metal obstruction
//! boxes. Rectangles only: lef21 pre.2 cannot write PATH shapes.

use crate::cells::Pin;
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPoint, LefPort, LefShape,
};
use sg13g2_tech::draw::Metal;
use sg13g2_tech::{Layout, Nm, Rect, Tech};

fn dec(v: Nm) -> LefDecimal {
    LefDecimal::new(v, 3)
}

fn rect(r: &Rect, origin: (Nm, Nm)) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(dec(r.x0 - origin.0), dec(r.y0 - origin.1)),
        LefPoint::new(dec(r.x1 - origin.0), dec(r.y1 - origin.1)),
    ))
}

pub fn text(t: &Tech, top: &str, layout: &Layout, pins: &[Pin]) -> Result<String, String> {
    let bbox = layout.bbox().ok_or("empty layout")?;
    let origin = (bbox.x0, bbox.y0);
    let mut mac = LefMacro::new(top);
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.origin = Some(LefPoint::new(dec(0), dec(0)));
    mac.size = Some((dec(bbox.w()), dec(bbox.h())));
    for p in pins {
        mac.pins.push(LefPin {
            name: p.name.clone(),
            direction: Some(p.direction.clone()),
            use_: Some(p.use_),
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
    for m in Metal::ALL {
        if let Some(b) = layout.bbox_on(m.drawing(t)) {
            mac.obs.push(LefLayerGeometries {
                layer_name: m.name().to_string(),
                geometries: vec![rect(&b, origin)],
                ..Default::default()
            });
        }
    }
    let mut lib = LefLibrary::default();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(mac);
    lib.to_string().map_err(|e| format!("LEF write failed: {e:?}"))
}
