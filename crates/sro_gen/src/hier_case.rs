//! A three-level test case of the hierarchy (tests only): a cell `unit` holding one two-finger
//! NMOS with Metal1 pins, placed twice in `pair` (u1 as drawn, u2 mirrored, MY) inside a p+ guard
//! ring, the two gates joined by a Metal1/Metal2 wire drawn in `pair`, and a top `hier_top` that
//! places `pair` turned by 90 degrees. The circuits mirror the cells instance for instance.
//!
//! With SRO_GEN_HIER_OUT=DIR set, `the_case_writes_its_views` writes DIR/hier_top.{spice,cdl,gds}
//! and the flat forms hier_top_flat.{cdl,gds} (Circuit::flattened, Cell::flatten), for the kit's
//! DRC, LVS and extraction.

use crate::circuit::{Circuit, Device, DeviceKind};
use crate::views;
use sg13g2_tech::draw::{self, Metal, MosParams};
use sg13g2_tech::{pt, Cell, Layout, Orient, Pt, Rect, Tech};
use std::rc::Rc;

pub const TOP: &str = "hier_top";

/// A cell with its circuit and its pins (net, metal, rectangle in the cell's coordinates).
pub struct Part {
    pub cell: Rc<Cell>,
    pub circuit: Rc<Circuit>,
    pub pins: Vec<(String, Metal, Rect)>,
}

fn pin_of(p: &Part, name: &str) -> (Metal, Rect) {
    let (_, m, r) = p.pins.iter().find(|(n, _, _)| n == name).unwrap_or_else(|| panic!("no pin {name}"));
    (*m, *r)
}

const MOS: MosParams = MosParams { w: 2000, l: 130, ng: 2 };

/// One NMOS (two fingers: sources outside, drain between), its sources joined by a Metal1 bar
/// under the device; pins d, g, s on Metal1. The bulk has no pin: it is the substrate.
pub fn unit(t: &Tech) -> Part {
    let m = draw::nmos(t, MOS).unwrap();
    let mut l = m.layout.clone();
    let m1 = Metal::M1.drawing(t);
    let space = Metal::M1.safe_space(t);
    let low = m.sd.iter().map(|r| r.y0).min().unwrap();
    let bar = Rect::new(m.sd[0].x0, low - space - Metal::M1.min_width(t), m.sd[2].x1, low - space);
    l.rect(m1, bar);
    for j in [0, 2] {
        l.rect(m1, Rect::new(m.sd[j].x0, bar.y0, m.sd[j].x1, m.sd[j].y0));
    }
    let pins = vec![("d".to_string(), Metal::M1, m.sd[1]), ("g".to_string(), Metal::M1, m.gate), ("s".to_string(), Metal::M1, bar)];
    for (n, metal, r) in &pins {
        draw::pin(t, &mut l, *metal, *r, n);
    }
    let dev = Device { name: "m0".into(), kind: DeviceKind::Nmos(MOS), nets: ["d", "g", "s", "b"].map(String::from).to_vec() };
    Part { cell: Rc::new(Cell::new("unit", l)), circuit: Rc::new(Circuit::new("unit", &["d", "g", "s", "b"], vec![dev])), pins }
}

/// Where u2 (mirrored) goes: its origin, right of u1 with a gap of 1 um.
fn u2_at(u: &Part) -> Pt {
    pt(2 * u.cell.bbox().unwrap().x1 + 1000, 0)
}

/// Two units in a p+ guard ring (VSS): drains da, db; gates joined on Metal2 (g); sources strapped
/// down to the ring on Metal1.
pub fn pair(t: &Tech, u: &Part) -> Part {
    let mut l = Layout::new();
    let at2 = u2_at(u);
    let place = |r: Rect, k: usize| if k == 0 { r } else { r.placed(Orient::MY, at2) };
    // The gate wire: a Metal1/Metal2 via pad standing on each gate bar, Metal2 between them.
    let side = draw::via_stack_min(t, Metal::M1, Metal::M2);
    let (_, g) = pin_of(u, "g");
    let x0 = t.rules.snap(g.cx() - side / 2);
    let pad = Rect::new(x0, g.y0, x0 + side, g.y0 + side);
    let pads = [place(pad, 0), place(pad, 1)];
    for p in pads {
        draw::via_stack(t, &mut l, Metal::M1, Metal::M2, p);
    }
    let wire = Rect::new(pads[0].x0, pads[0].y0, pads[1].x1, pads[0].y1);
    draw::wire(t, &mut l, Metal::M2, wire);
    // The guard ring around both units and the pads.
    let content = [u.cell.bbox().unwrap(), u.cell.bbox().unwrap().placed(Orient::MY, at2), wire].iter().fold(wire, |a, b| a.union(b));
    let margin = t.rules.snap_up(draw::ring_clearance(t).max(Metal::M1.safe_space(t))) + 300;
    let inner = content.grow(margin);
    let ring_w = t.rules.snap_up(t.nm("Cnt_a") + 3 * t.nm("Cnt_c"));
    let (ring, outer) = draw::ptap_ring(t, inner, ring_w);
    l.append(ring);
    // Each unit's source bar strapped down into the ring's Metal1.
    let (_, s) = pin_of(u, "s");
    for k in 0..2 {
        let b = place(s, k);
        draw::wire(t, &mut l, Metal::M1, Rect::new(b.x0, outer.y0, b.x1, b.y1));
    }
    let (_, d) = pin_of(u, "d");
    let pins = vec![
        ("da".to_string(), Metal::M1, place(d, 0)),
        ("db".to_string(), Metal::M1, place(d, 1)),
        ("g".to_string(), Metal::M2, Rect::new(pads[0].x1, wire.y0, pads[1].x0, wire.y1)),
        ("VSS".to_string(), Metal::M1, Rect::new(inner.x0, outer.y0, inner.x0 + 1000, inner.y0)),
    ];
    for (n, metal, r) in &pins {
        draw::pin(t, &mut l, *metal, *r, n);
    }
    let mut cell = Cell::new("pair", l);
    cell.place(&u.cell, "u1", pt(0, 0), Orient::R0);
    cell.place(&u.cell, "u2", at2, Orient::MY);
    let mut c = Circuit::new("pair", &["da", "db", "g", "VSS"], Vec::new());
    c.add_instance("u1", &u.circuit, &["da", "g", "VSS", "VSS"]).unwrap();
    c.add_instance("u2", &u.circuit, &["db", "g", "VSS", "VSS"]).unwrap();
    Part { cell: Rc::new(cell), circuit: Rc::new(c), pins }
}

/// The top: `pair` turned by 90 degrees, its pins labelled with the top's port names.
pub fn top(t: &Tech, p: &Part) -> Part {
    let b = p.cell.bbox().unwrap();
    // R90 sends (x, y) to (-y, x): this origin puts the turned pair's lower-left corner at (0, 0).
    let at = pt(b.y1, -b.x0);
    let mut l = Layout::new();
    let names = [("da", "outa"), ("db", "outb"), ("g", "in"), ("VSS", "VSS")];
    let mut pins = Vec::new();
    for (inner, outer) in names {
        let (m, r) = pin_of(p, inner);
        let r = r.placed(Orient::R90, at);
        draw::pin(t, &mut l, m, r, outer);
        pins.push((outer.to_string(), m, r));
    }
    let mut cell = Cell::new(TOP, l);
    cell.place(&p.cell, "p", at, Orient::R90);
    let mut c = Circuit::new(TOP, &["outa", "outb", "in", "VSS"], Vec::new());
    c.add_instance("p", &p.circuit, &["outa", "outb", "in", "VSS"]).unwrap();
    Part { cell: Rc::new(cell), circuit: Rc::new(c), pins }
}

pub fn build(t: &Tech) -> (Part, Part, Part) {
    let u = unit(t);
    let p = pair(t, &u);
    let top = top(t, &p);
    (u, p, top)
}

const HEADER: &str = "hier_top - a three-level test case of sro-gen's hierarchy";

pub fn spice(t: &Tech, c: &Circuit) -> String {
    views::spice::netlist(t, c, &views::spice::SpiralText::default(), HEADER, &views::estimate::Parasitics::none()).unwrap()
}

mod tests {
    use super::*;
    use gds21::{GdsElement, GdsLibrary};

    fn tech() -> Tech {
        Tech::from_env().expect("nokit: set PDK_ROOT")
    }

    /// Line index of the first line that starts with `prefix`, and how many lines do.
    fn lines_at(text: &str, prefix: &str) -> (usize, usize) {
        let hits: Vec<usize> = text.lines().enumerate().filter(|(_, l)| l.starts_with(prefix)).map(|(i, _)| i).collect();
        (*hits.first().unwrap_or(&usize::MAX), hits.len())
    }

    #[test]
    fn cdl_writes_each_child_once_before_its_parent() {
        let t = tech();
        let (_, _, top) = build(&t);
        let cdl = views::cdl::netlist(&top.circuit, HEADER).unwrap();
        let (iu, nu) = lines_at(&cdl, ".SUBCKT unit ");
        let (ip, np) = lines_at(&cdl, ".SUBCKT pair ");
        let (it, nt) = lines_at(&cdl, ".SUBCKT hier_top ");
        assert_eq!((nu, np, nt), (1, 1, 1), "{cdl}");
        assert!(iu < ip && ip < it, "{cdl}");
        assert!(cdl.contains("\n.SUBCKT unit d g s b\nMMm0 d g s b sg13_lv_nmos W=2u L=0.13u ng=2 m=1\n.ENDS unit\n"), "{cdl}");
        assert!(cdl.contains("\nXu1 da g VSS VSS unit\nXu2 db g VSS VSS unit\n.ENDS pair\n"), "{cdl}");
        assert!(cdl.ends_with("\nXp outa outb in VSS pair\n.ENDS hier_top\n"), "{cdl}");
        // The flattened circuit: both devices, nets mapped through both levels.
        let flat = views::cdl::netlist(&top.circuit.flattened().unwrap(), HEADER).unwrap();
        assert!(flat.contains("\nMMp.u1.m0 outa in VSS VSS sg13_lv_nmos W=2u L=0.13u ng=2 m=1\nMMp.u2.m0 outb in VSS VSS "), "{flat}");
        assert!(!flat.contains("\nX"), "{flat}");
    }

    #[test]
    fn spice_writes_each_child_once_before_its_parent() {
        let t = tech();
        let (_, _, top) = build(&t);
        let sp = spice(&t, &top.circuit);
        let (iu, nu) = lines_at(&sp, ".subckt unit ");
        let (ip, np) = lines_at(&sp, ".subckt pair ");
        let (it, nt) = lines_at(&sp, ".subckt hier_top ");
        assert_eq!((nu, np, nt), (1, 1, 1), "{sp}");
        assert!(iu < ip && ip < it, "{sp}");
        // The child's device as plain per-finger model cards on its own nets.
        let (f0, n0) = lines_at(&sp, "XMm0_f0 ");
        let (f1, n1) = lines_at(&sp, "XMm0_f1 ");
        assert_eq!((n0, n1), (1, 1), "{sp}");
        assert!(iu < f0 && f1 < ip, "{sp}");
        assert!(sp.lines().nth(f0).unwrap().starts_with("XMm0_f0 d g s b sg13_lv_nmos w=1u l=0.13u ng=1"), "{sp}");
        assert!(sp.contains("\nXu1 da g VSS VSS unit\nXu2 db g VSS VSS unit\n.ends pair\n"), "{sp}");
        assert!(sp.contains("\nXp outa outb in VSS pair\n.ends hier_top\n"), "{sp}");
    }

    #[test]
    fn gds_has_one_struct_per_cell_with_its_references() {
        let t = tech();
        let (_, _, top) = build(&t);
        let bytes = views::gds::cell_bytes(&top.cell).unwrap();
        assert_eq!(bytes, views::gds::cell_bytes(&build(&t).2.cell).unwrap(), "a rerun must be byte-identical");
        let lib = GdsLibrary::from_bytes(&bytes).unwrap();
        let names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["unit", "pair", TOP]);
        let refs = |k: usize| -> Vec<_> {
            lib.structs[k]
                .elems
                .iter()
                .filter_map(|e| if let GdsElement::GdsStructRef(r) = e { Some(r.clone()) } else { None })
                .collect()
        };
        assert!(refs(0).is_empty());
        let pr = refs(1);
        assert_eq!(pr.len(), 2);
        assert!(pr.iter().all(|r| r.name == "unit"));
        assert_eq!(pr[0].strans, None);
        let s = pr[1].strans.as_ref().unwrap();
        assert!(s.reflected && s.angle == Some(180.0), "MY is written as a reflection and a half turn");
        let tr = refs(2);
        assert_eq!(tr.len(), 1);
        assert_eq!(tr[0].name, "pair");
        let s = tr[0].strans.as_ref().unwrap();
        assert!(!s.reflected && s.angle == Some(90.0));
        // The hierarchy's extent is the flattened layout's.
        assert_eq!(top.cell.bbox(), top.cell.flatten().bbox());
        assert_eq!(top.cell.bbox().unwrap().x0, 0);
        assert_eq!(top.cell.bbox().unwrap().y0, 0);
    }

    #[test]
    fn an_instance_with_the_wrong_number_of_nets_is_refused() {
        let t = tech();
        let u = unit(&t);
        let mut c = Circuit::new("p", &["a", "b"], Vec::new());
        let e = c.add_instance("u1", &u.circuit, &["a", "b", "b"]).unwrap_err();
        assert!(e.contains("instance u1 of unit has 3 nets for 4 ports"), "{e}");
        assert!(c.instances.is_empty());
        // Built by hand past add_instance, the writers refuse it.
        c.instances.push(crate::circuit::Instance { name: "u1".into(), cell: u.circuit.clone(), nets: vec!["a".into()] });
        assert!(views::cdl::netlist(&c, "t").unwrap_err().contains("has 1 nets for 4 ports"));
        assert!(views::spice::netlist(&t, &c, &Default::default(), "t", &views::estimate::Parasitics::none()).is_err());
        assert!(c.flattened().is_err());
    }

    #[test]
    fn two_different_circuits_of_one_name_are_refused() {
        let t = tech();
        let u = unit(&t);
        let mut other = (*u.circuit).clone();
        other.devices[0].kind = DeviceKind::Nmos(MosParams { w: 4000, ..MOS });
        let mut c = Circuit::new("p", &["a", "b"], Vec::new());
        c.add_instance("u1", &u.circuit, &["a", "b", "b", "b"]).unwrap();
        c.add_instance("u2", &Rc::new(other), &["a", "b", "b", "b"]).unwrap();
        assert_eq!(views::cdl::netlist(&c, "t").unwrap_err(), "two different circuits are named unit");
        // Two different cells of one name: the GDS writer refuses them.
        let mut cell = Cell::new("p", Layout::new());
        cell.place(&u.cell, "u1", pt(0, 0), Orient::R0);
        cell.place(&Rc::new(Cell::new("unit", Layout::new())), "u2", pt(0, 0), Orient::R0);
        assert_eq!(views::gds::cell_bytes(&cell).unwrap_err(), "two different cells are named unit");
    }

    #[test]
    fn lef_describes_the_top_from_the_flattened_layout() {
        let t = tech();
        let (_, _, top) = build(&t);
        let pins: Vec<crate::cells::Pin> = top.pins.iter().map(|(n, m, r)| crate::cells::Pin::new(n, *m, *r)).collect();
        let ports: Vec<crate::block::Port> = top
            .circuit
            .ports
            .iter()
            .map(|n| crate::block::Port {
                name: n.clone(),
                direction: lef21::LefPinDirection::Inout,
                use_: if n == "VSS" { lef21::LefPinUse::Ground } else { lef21::LefPinUse::Signal },
                what: String::new(),
            })
            .collect();
        let flat = top.cell.flatten();
        let lef = views::lef::text(&t, TOP, &flat, &pins, &ports).unwrap();
        let b = top.cell.bbox().unwrap();
        assert!(lef.contains(&format!("SIZE {:.3} BY {:.3} ;", b.w() as f64 / 1e3, b.h() as f64 / 1e3)), "{lef}");
        for n in ["outa", "outb", "in", "VSS"] {
            assert!(lef.contains(&format!("PIN {n}")), "{n}: {lef}");
        }
        // The top's own layout holds pin shapes and texts only: the Metal1 obstructions are the
        // placed cells' metal (the Metal2 gate wire is the `in` pin's own net, left open at the pin).
        let obs = &lef[lef.find("OBS").expect("no OBS")..];
        assert!(obs.contains("LAYER Metal1"), "{obs}");
    }

    /// Writes the case's views when SRO_GEN_HIER_OUT names a folder (for the kit's sign-off runs).
    #[test]
    fn the_case_writes_its_views() {
        let t = tech();
        let (_, _, top) = build(&t);
        let flat = top.circuit.flattened().unwrap();
        let files: Vec<(String, Vec<u8>)> = vec![
            (format!("{TOP}.spice"), spice(&t, &top.circuit).into_bytes()),
            (format!("{TOP}.cdl"), views::cdl::netlist(&top.circuit, HEADER).unwrap().into_bytes()),
            (format!("{TOP}.gds"), views::gds::cell_bytes(&top.cell).unwrap()),
            (format!("{TOP}_flat.cdl"), views::cdl::netlist(&flat, HEADER).unwrap().into_bytes()),
            (format!("{TOP}_flat.gds"), views::gds::to_bytes(TOP, &top.cell.flatten()).unwrap()),
        ];
        if let Some(dir) = std::env::var_os("SRO_GEN_HIER_OUT") {
            let v: Vec<(&str, &[u8])> = files.iter().map(|(n, b)| (n.as_str(), b.as_slice())).collect();
            views::write_set(std::path::Path::new(&dir), &v).unwrap();
        }
    }
}

/// Another block's circuit and layout placed as instances: the SRO core (its declared ports, its
/// flat layout as one cell) placed twice in a wrapper, as the whole SRO will place the core and
/// the quench generator. The CDL writes the core's .SUBCKT once, before the wrapper's two X
/// calls; the GDS holds the core's struct once and two references to it.
#[cfg(test)]
mod another_block {
    use crate::block;
    use crate::cells::core::{self, CoreParams, LayoutFaults, View};
    use crate::circuit::Circuit;
    use crate::views;
    use sg13g2_tech::{pt, Cell, Layout, Orient, Tech};
    use std::rc::Rc;

    #[test]
    fn a_block_is_placed_in_another() {
        let t = Tech::from_env().expect("nokit: set PDK_ROOT");
        let ports = block::sro_core().port_names();
        let c = Rc::new(core::circuit(&CoreParams::default(), &t.cmim, &ports));
        let lay = core::layout(&t, &c, &LayoutFaults::default(), View::Full).unwrap();
        let cell = Rc::new(Cell::new(core::CELL, lay.layout.clone()));
        let mut wrap = Circuit::new("two_cores", &["VDD", "VSS"], vec![]);
        let mut wcell = Cell::new("two_cores", Layout::new());
        let w = cell.bbox().unwrap().w();
        for (k, orient) in [(0, Orient::R0), (1, Orient::MY)] {
            let nets: Vec<String> = ports.iter().map(|p| if p == "VDD" || p == "VSS" { p.clone() } else { format!("c{k}_{p}") }).collect();
            let refs: Vec<&str> = nets.iter().map(|s| s.as_str()).collect();
            wrap.add_instance(&format!("core{k}"), &c, &refs).unwrap();
            wcell.place(&cell, &format!("core{k}"), pt(k as i64 * (2 * w + 10_000), 0), orient);
        }
        let cdl = views::cdl::netlist(&wrap, "t").unwrap();
        assert_eq!(cdl.matches(".SUBCKT sro_core ").count(), 1, "{cdl}");
        assert!(cdl.find(".SUBCKT sro_core ").unwrap() < cdl.find(".SUBCKT two_cores ").unwrap());
        assert!(cdl.contains("\nXcore0 VDD VSS c0_outp c0_outn "), "{cdl}");
        assert!(cdl.contains("\nXcore1 VDD VSS c1_outp c1_outn "), "{cdl}");
        let lib = views::gds::cell_library(&wcell).unwrap();
        let names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["sro_core", "two_cores"]);
        // Flattened, the wrapper holds both cores' shapes; the core's own views stay what they are.
        assert_eq!(wcell.flatten().shapes.len(), 2 * lay.layout.shapes.len());
        assert_eq!(wrap.flattened().unwrap().devices.len(), 2 * c.devices.len());
    }
}
