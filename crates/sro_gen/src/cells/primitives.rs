//! The block primitives: the technology crate's drawers proven on their own. Each drawer at its
//! smallest, a typical and its largest allowed size (`sg13g2_tech::draw`'s stated ranges), each
//! device in a cell of its own (its circuit a subckt of one device), the n-well tap rings drawn
//! in the top, and a two-level cell `rpair`: two placements of the typical rppd cell in series,
//! joined in the parent. Every device terminal is a pin of the top, drawn on the terminal's own
//! metal (no wire to it), so the extracted layout can be measured against the kit's model device by
//! device. Each device cell stands in a p+ guard ring of its own; the rings are joined by Metal1
//! into the substrate net VSS.

use crate::cells::Pin;
use crate::circuit::{Circuit, Device, DeviceKind};
use sg13g2_tech::draw::{self, cut_array, Metal, MosParams, RppdParams};
use sg13g2_tech::{pt, Cell, Layout, Nm, Orient, Rect, Tech};
use std::rc::Rc;

pub const CELL: &str = "primitives";

/// The three sizes of every drawer, by name.
pub const SIZES: [&str; 3] = ["min", "typ", "max"];

/// Planted faults of the top cell primitives: name and what it changes. The flow's table of them,
/// with the check that must catch each, is blocks/primitives/faults.tsv (the wording here is its
/// `change` column).
pub const FAULTS: [(&str, &str); 10] = [
    ("rppd-contact-moved", "typical rppd: the ContBar at terminal a moved one grid step (5 nm) towards the SalBlock, under the kit's Rppd.c"),
    ("rppd-contact-exact", "not a fault: the same ContBar redrawn by the same path at exactly Rppd.c from the SalBlock"),
    ("pmos-nwell-cut", "typical PMOS: its NWell one grid step short of the kit's NWell enclosure of p+ Activ (NW.c) on the left"),
    ("pmos-nwell-min", "not a fault: the same NWell edge at exactly the kit's NW.c enclosure"),
    ("ntap-removed", "typical PMOS: its n+ n-well tap left out (the kit's latch-up rule LU.a)"),
    ("ntap-short", "not a fault: the same tap cut to its smallest (one contact at its left end), every p+ Activ still within LU.a of it"),
    ("rppd-double-length", "typical rppd drawn at twice the length the netlist says"),
    ("rppd-double-both", "not a fault: typical rppd drawn and netlisted at twice its length"),
    ("pmos-half-width", "typical PMOS drawn at half the width the netlist says"),
    ("pmos-half-both", "not a fault: typical PMOS drawn and netlisted at half its width"),
];

/// What a fault changes (see FAULTS); the default is the design as signed off.
#[derive(Debug, Clone, Default)]
pub struct Faults {
    /// Typical rppd: move the ContBar at terminal a by this many nm towards the body (redrawn when Some).
    pub rppd_contact_shift: Option<Nm>,
    /// Typical PMOS: the NWell's left edge at NW.c minus this many nm from the p+ Activ (redrawn when Some).
    pub pmos_nwell_short: Option<Nm>,
    /// Typical PMOS: its tap left out.
    pub ntap_removed: bool,
    /// Typical PMOS: its tap cut to one contact at its left end.
    pub ntap_short: bool,
    /// Typical rppd drawn at twice its length; `rppd_double_netlist`: netlisted so too.
    pub rppd_double_drawn: bool,
    pub rppd_double_netlist: bool,
    /// Typical PMOS drawn at half its width; `pmos_half_netlist`: netlisted so too.
    pub pmos_half_drawn: bool,
    pub pmos_half_netlist: bool,
}

/// The sizes the block draws: for each drawer its smallest, a typical and its largest allowed size.
#[derive(Debug, Clone, PartialEq)]
pub struct Sizes {
    pub nmos: [MosParams; 3],
    pub pmos: [MosParams; 3],
    pub rppd: [RppdParams; 3],
    /// n-well tap ring: (inner side, ring width), nm.
    pub ntap: [(Nm, Nm); 3],
}

impl Sizes {
    /// The ranges' ends and a typical size between them: a 2-finger 4/0.13 um NMOS and a 2-finger
    /// 4/0.5 um PMOS (a mirror device), a 1 x 10 um rppd (about 2.6 kOhm), a 1 um wide tap ring
    /// around a 10 um square.
    pub fn new(t: &Tech) -> Sizes {
        let r = draw::mos_range(t);
        let min = MosParams { w: r.wf.0, l: r.l.0, ng: r.ng.0 };
        let max = MosParams { w: r.wf.1 * r.ng.1 as Nm, l: r.l.1, ng: r.ng.1 };
        let rr = draw::rppd_range(t);
        let nr = draw::ntap_ring_range(t);
        Sizes {
            nmos: [min, MosParams { w: 4000, l: 130, ng: 2 }, max],
            pmos: [min, MosParams { w: 4000, l: 500, ng: 2 }, max],
            rppd: [
                RppdParams { w: rr.w.0, l: rr.l.0 },
                RppdParams { w: 1000, l: 10_000 },
                RppdParams { w: rr.w.1, l: rr.l.1 },
            ],
            ntap: [(nr.inner.0, nr.width.0), (10_000, 1000), (nr.inner.1, nr.width.1)],
        }
    }
}

/// A device cell: its circuit (one device, the ports its terminals) and its layout, with each
/// terminal's metal in the cell's coordinates.
struct DevCell {
    circuit: Rc<Circuit>,
    cell: Rc<Cell>,
    /// (port, metal, rectangle) of every terminal that has metal (the NMOS and rppd substrate
    /// terminals have none: the guard ring around the cell ties them).
    terms: Vec<(String, Metal, Rect)>,
}

impl DevCell {
    fn term(&self, port: &str) -> (Metal, Rect) {
        let (_, m, r) = self.terms.iter().find(|(p, _, _)| p == port).unwrap_or_else(|| panic!("no terminal {port}"));
        (*m, *r)
    }
}

fn label(t: &Tech, l: &mut Layout, m: Metal, r: Rect, name: &str) {
    l.text(m.text(t), name, pt(r.cx(), r.cy()));
}

/// The source and drain of a multi-finger device: the even strips (sources) joined by a Metal2
/// bar over their lower ends, the odd strips (drains) by one over their upper ends, each bar as
/// tall as half the strips allow (the bar's resistance is in series with every finger), with a
/// column of Via1 on each strip inside its bar. One finger: the two strips themselves.
fn sd_bars(t: &Tech, l: &mut Layout, sd: &[Rect]) -> Result<((Metal, Rect), (Metal, Rect)), String> {
    if sd.len() == 2 {
        return Ok(((Metal::M1, sd[0]), (Metal::M1, sd[1])));
    }
    let (y0, y1) = (sd[0].y0, sd[0].y1);
    let space = Metal::M2.safe_space(t);
    let g = t.rules.grid;
    let h = ((y1 - y0 - space) / 2 / g) * g;
    let v = draw::via_rule(t, Metal::M1);
    let enc = v.enc_below.max(v.enc_above);
    if h < v.size + 2 * enc || h < Metal::M2.min_width(t) {
        return Err(format!("finger width too small for the source and drain Metal2 bars ({h} nm)"));
    }
    let last = |parity: usize| sd.iter().enumerate().filter(|(j, _)| j % 2 == parity).map(|(_, r)| *r).last().unwrap();
    let s_bar = Rect::new(sd[0].x0, y0, last(0).x1, y0 + h);
    let d_bar = Rect::new(sd[1].x0, y1 - h, last(1).x1, y1);
    for (j, strip) in sd.iter().enumerate() {
        let bar = if j % 2 == 0 { s_bar } else { d_bar };
        let region = Rect::new(strip.x0, bar.y0, strip.x1, bar.y1).grow(-enc);
        cut_array(t, l, v.layer, region, v.size, v.space);
    }
    l.rect(Metal::M2.drawing(t), s_bar);
    l.rect(Metal::M2.drawing(t), d_bar);
    Ok(((Metal::M2, s_bar), (Metal::M2, d_bar)))
}

/// A cell of one device `dev` of `kind` whose terminals are the cell's `ports` in order: the layout
/// `l` with a net-name text on each terminal's metal.
fn device_cell(t: &Tech, name: &str, dev: &str, kind: DeviceKind, ports: &[&str], mut l: Layout, terms: Vec<(String, Metal, Rect)>) -> DevCell {
    for (n, m, r) in &terms {
        label(t, &mut l, *m, *r, n);
    }
    let nets = ports.iter().map(|p| p.to_string()).collect();
    let c = Circuit::new(name, ports, vec![Device { name: dev.into(), kind, nets }]);
    DevCell { circuit: Rc::new(c), cell: Rc::new(Cell::new(name, l)), terms }
}

/// An NMOS cell: the device (ports d g s b; b is the substrate).
fn nmos_cell(t: &Tech, name: &str, p: MosParams) -> Result<DevCell, String> {
    let d = draw::nmos_standalone(t, p)?;
    let mut l = d.layout.clone();
    let (s, dr) = sd_bars(t, &mut l, &d.sd)?;
    let terms = vec![("d".to_string(), dr.0, dr.1), ("g".to_string(), Metal::M1, d.gate), ("s".to_string(), s.0, s.1)];
    Ok(device_cell(t, name, "m0", DeviceKind::Nmos(p), &["d", "g", "s", "b"], l, terms))
}

/// A PMOS cell: the device with its own n-well tap (ports d g s b; b is the tap). `drawn` is what
/// the layout draws (a fault may draw another width than the netlist's `p`).
fn pmos_cell(t: &Tech, name: &str, p: MosParams, drawn: MosParams, f: &Faults, faulty: bool) -> Result<DevCell, String> {
    let d = draw::pmos(t, drawn)?;
    let mut l = d.layout.clone();
    if faulty {
        let grid = t.rules.grid;
        if let Some(short) = f.pmos_nwell_short {
            let nw = t.layer("NWell.drawing");
            l.remove_where(|s| s.layer != nw);
            let mut r = d.nwell;
            r.x0 = d.active.x0 - t.nm("NW_c") + short;
            l.rect(nw, r);
        }
        if f.ntap_removed || f.ntap_short {
            let (act, cont) = (t.layer("Activ.drawing"), t.layer("Cont.drawing"));
            let ta = d.tap_active;
            l.remove_where(|s| {
                let b = s.geom.bbox();
                !((s.layer == act || s.layer == cont) && ta.x0 <= b.x0 && b.x1 <= ta.x1 && ta.y0 <= b.y0 && b.y1 <= ta.y1)
            });
            if f.ntap_short {
                let (ca, cc) = (t.nm("Cnt_a"), t.nm("Cnt_c"));
                // One contact with its enclosure, at least Activ's minimum width and area (Act.a, Act.d).
                let min_area = (t.rules.um("Act_d") * 1e6).ceil() as Nm;
                let side = (ca + 2 * cc).max(t.nm("Act_a")).max(t.rules.snap_up((min_area + ta.h() - 1) / ta.h()));
                let stub = Rect::new(ta.x0, ta.y0, ta.x0 + side, ta.y1);
                l.rect(act, stub);
                let c = Rect::centered(stub.cx(), stub.cy(), ca, ca);
                let c = Rect::new((c.x0 / grid) * grid, (c.y0 / grid) * grid, (c.x0 / grid) * grid + ca, (c.y0 / grid) * grid + ca);
                l.rect(cont, c);
            }
        }
    }
    let (s, dr) = sd_bars(t, &mut l, &d.sd)?;
    let terms = vec![
        ("d".to_string(), dr.0, dr.1),
        ("g".to_string(), Metal::M1, d.gate),
        ("s".to_string(), s.0, s.1),
        ("b".to_string(), Metal::M1, d.tap),
    ];
    Ok(device_cell(t, name, "m0", DeviceKind::Pmos(p), &["d", "g", "s", "b"], l, terms))
}

/// An rppd cell (ports a b sub; sub is the substrate under it).
fn rppd_cell(t: &Tech, name: &str, p: RppdParams, drawn: RppdParams, contact_shift: Option<Nm>) -> Result<DevCell, String> {
    let d = draw::rppd(t, drawn)?;
    let mut l = d.layout.clone();
    if let Some(dx) = contact_shift {
        let cont = t.layer("Cont.drawing");
        let c0 = d.cont[0];
        l.remove_where(|s| !(s.layer == cont && s.geom.bbox() == c0));
        // Terminal a's ContBar lies left of the body: towards it is +x.
        l.rect(cont, c0.shift(dx, 0));
    }
    let terms = vec![("a".to_string(), Metal::M1, d.term[0]), ("b".to_string(), Metal::M1, d.term[1])];
    Ok(device_cell(t, name, "r0", DeviceKind::Rppd(p), &["a", "b", "sub"], l, terms))
}

/// The two-level cell rpair: two placements of `unit` (an rppd cell along x, terminal a left, b
/// right, symmetric about its middle) in series: r1 as drawn, r2 above it mirrored about the
/// vertical line through the unit's middle (MY, moved back onto r1's span), so that r2's terminal
/// a stands right above r1's terminal b; a Metal1 link in this cell joins them (ports a b sub;
/// the substrate is the p-well under both, tied by the guard ring the parent draws around it).
fn rpair_cell(t: &Tech, unit: &DevCell, gap: Nm) -> Result<DevCell, String> {
    let ub = unit.cell.bbox().ok_or("empty rppd cell")?;
    let at1 = pt(0, 0);
    let at2 = pt(ub.x0 + ub.x1, ub.y1 - ub.y0 + gap);
    let (_, a) = unit.term("a");
    let (_, b) = unit.term("b");
    let (a1, b1) = (a.placed(Orient::R0, at1), b.placed(Orient::R0, at1));
    let (a2, b2) = (a.placed(Orient::MY, at2), b.placed(Orient::MY, at2));
    if (a2.x0, a2.x1) != (b1.x0, b1.x1) {
        return Err(format!("rpair: r2's terminal a {a2:?} is not above r1's terminal b {b1:?}"));
    }
    let mut cell = Cell::new("rpair", Layout::new());
    cell.place(&unit.cell, "r1", at1, Orient::R0);
    cell.place(&unit.cell, "r2", at2, Orient::MY);
    cell.layout.rect(Metal::M1.drawing(t), b1.union(&a2));
    label(t, &mut cell.layout, Metal::M1, a1, "a");
    label(t, &mut cell.layout, Metal::M1, b2, "b");
    let mut c = Circuit::new("rpair", &["a", "b", "sub"], vec![]);
    c.add_instance("r1", &unit.circuit, &["a", "mid", "sub"])?;
    c.add_instance("r2", &unit.circuit, &["mid", "b", "sub"])?;
    Ok(DevCell {
        circuit: Rc::new(c),
        cell: Rc::new(cell),
        terms: vec![("a".into(), Metal::M1, a1), ("b".into(), Metal::M1, b2)],
    })
}

/// The top's floorplan: windows left to right in rows, each in a p+ guard ring of its own.
struct Floorplan {
    ring_w: Nm,
    /// From a window's content to its ring's inner edge.
    clear: Nm,
    /// Between two rings, and between two rows.
    gap: Nm,
    x: Nm,
    y: Nm,
    /// The outer edges of the current row's rings.
    row: Vec<Rect>,
    /// Each finished row's first ring.
    firsts: Vec<Rect>,
}

impl Floorplan {
    /// The next window for content `w` x `h` in the current row: its guard ring drawn into `l`;
    /// returns where the content's lower-left corner goes (and its extent).
    fn window(&mut self, t: &Tech, l: &mut Layout, w: Nm, h: Nm) -> Rect {
        let (rw, c) = (self.ring_w, self.clear);
        let inner = Rect::new(self.x + rw, self.y + rw, self.x + rw + w + 2 * c, self.y + rw + h + 2 * c);
        let (ring, outer) = draw::ptap_ring(t, inner, rw);
        l.append(ring);
        self.row.push(outer);
        self.x = outer.x1 + self.gap;
        Rect::new(inner.x0 + c, inner.y0 + c, inner.x1 - c, inner.y1 - c)
    }

    /// Close the row: a Metal1 bar along its rings' bottom sides; the next row starts above it.
    fn end_row(&mut self, t: &Tech, l: &mut Layout) {
        let (first, last) = (self.row[0], *self.row.last().unwrap());
        l.rect(Metal::M1.drawing(t), Rect::new(first.x0, first.y0, last.x1, first.y0 + self.ring_w));
        self.y = self.row.iter().map(|r| r.y1).max().unwrap() + self.gap;
        self.x = 0;
        self.firsts.push(first);
        self.row.clear();
    }
}

/// The whole block: the circuit, the layout (hierarchical) and its pins.
pub struct Built {
    pub circuit: Circuit,
    pub cell: Cell,
    pub pins: Vec<Pin>,
    /// The ports that are drawn metal only, no device's net: the n-well tap rings.
    pub bare: Vec<String>,
}

/// The block with `sizes`, the ports in the declared order, and `f` planted.
pub fn build(t: &Tech, sizes: &Sizes, ports: &[String], f: &Faults) -> Result<Built, String> {
    let typ = 1;
    let mut devs: Vec<(String, DevCell, Vec<(&str, String)>)> = Vec::new();
    for (k, s) in SIZES.iter().enumerate() {
        let name = format!("nmos_{s}");
        let c = nmos_cell(t, &name, sizes.nmos[k])?;
        let nets = vec![("d", format!("{name}_d")), ("g", format!("{name}_g")), ("s", format!("{name}_s")), ("b", "VSS".into())];
        devs.push((name, c, nets));
    }
    for (k, s) in SIZES.iter().enumerate() {
        let name = format!("pmos_{s}");
        let (mut p, mut drawn) = (sizes.pmos[k], sizes.pmos[k]);
        if k == typ {
            // Half the width with the same fingers: each finger half as wide.
            let half = MosParams { w: p.w / 2, ..p };
            if f.pmos_half_drawn {
                drawn = half;
            }
            if f.pmos_half_netlist {
                p = half;
            }
        }
        let c = pmos_cell(t, &name, p, drawn, f, k == typ)?;
        let nets = ["d", "g", "s", "b"].iter().map(|x| (*x, format!("{name}_{x}"))).collect();
        devs.push((name, c, nets));
    }
    let mut rppd_typ = None;
    for (k, s) in SIZES.iter().enumerate() {
        let name = format!("rppd_{s}");
        let (mut p, mut drawn) = (sizes.rppd[k], sizes.rppd[k]);
        let mut shift = None;
        if k == typ {
            let double = RppdParams { l: 2 * p.l, ..p };
            if f.rppd_double_drawn {
                drawn = double;
            }
            if f.rppd_double_netlist {
                p = double;
            }
            shift = f.rppd_contact_shift;
        }
        let c = rppd_cell(t, &name, p, drawn, shift)?;
        let nets = vec![("a", format!("{name}_a")), ("b", format!("{name}_b")), ("sub", "VSS".into())];
        if k == typ {
            rppd_typ = Some(DevCell { circuit: c.circuit.clone(), cell: c.cell.clone(), terms: c.terms.clone() });
        }
        devs.push((name, c, nets));
    }
    let ring_w = t.rules.snap_up((t.nm("Cnt_a") + 2 * t.nm("Cnt_c")).max(Metal::M1.min_width(t)));
    let clear = 1500;
    let pair = rpair_cell(t, rppd_typ.as_ref().unwrap(), 500)?;
    devs.push((
        "rpair".into(),
        pair,
        vec![("a", "rpair_a".into()), ("b", "rpair_b".into()), ("sub", "VSS".into())],
    ));

    // Floorplan: one row per drawer (NMOS, PMOS, rppd with the two-level cell, tap rings), each
    // item in a p+ guard ring of its own at `clear` from it; rings `gap` apart, bottoms aligned in
    // a row, rows stacked; a Metal1 bar along each row's ring bottoms and one up the left column
    // join every ring into VSS.
    let mut top = Cell::new(CELL, Layout::new());
    let mut circuit = Circuit::new(CELL, &ports.iter().map(|p| p.as_str()).collect::<Vec<_>>(), vec![]);
    let mut pins: Vec<Pin> = Vec::new();
    let mut fp = Floorplan { ring_w, clear, gap: 1000, x: 0, y: 0, row: Vec::new(), firsts: Vec::new() };
    for row in [&devs[0..3], &devs[3..6], &devs[6..10]] {
        for (name, dc, nets) in row {
            let bb = dc.cell.bbox().ok_or("empty cell")?;
            let inner = fp.window(t, &mut top.layout, bb.w(), bb.h());
            let at = pt(inner.x0 - bb.x0, inner.y0 - bb.y0);
            top.place(&dc.cell, name, at, Orient::R0);
            let net_refs: Vec<&str> = nets.iter().map(|(_, n)| n.as_str()).collect();
            circuit.add_instance(name, &dc.circuit, &net_refs)?;
            for (port, net) in nets.iter().filter(|(_, n)| n != "VSS") {
                let (m, r) = dc.term(port);
                pins.push(Pin::new(net, m, r.placed(Orient::R0, at)));
            }
        }
        fp.end_row(t, &mut top.layout);
    }
    // The tap rings, drawn in the top (no device: the ring and its well are one net, a bare port).
    let nwell_grow = t.nm("NW_e");
    for (k, s) in SIZES.iter().enumerate() {
        let (side, width) = sizes.ntap[k];
        let edge = width + nwell_grow;
        let inner = fp.window(t, &mut top.layout, side + 2 * edge, side + 2 * edge);
        let ni = Rect::new(inner.x0 + edge, inner.y0 + edge, inner.x0 + edge + side, inner.y0 + edge + side);
        let (nl, nr) = draw::ntap_ring(t, ni, width)?;
        top.layout.append(nl);
        pins.push(Pin::new(&format!("ntap_{s}"), Metal::M1, nr.m1[0]));
    }
    fp.end_row(t, &mut top.layout);
    // The left column: every row's first ring joined by a Metal1 bar over their left sides.
    let (bottom, topmost) = (fp.firsts[0], *fp.firsts.last().unwrap());
    top.layout.rect(Metal::M1.drawing(t), Rect::new(bottom.x0, bottom.y0, bottom.x0 + ring_w, topmost.y1));
    pins.push(Pin::new("VSS", Metal::M1, Rect::new(bottom.x0, bottom.y0, bottom.x0 + ring_w, bottom.y0 + ring_w)));
    for p in &pins {
        p.draw(t, &mut top.layout);
    }
    let bare = SIZES.iter().map(|s| format!("ntap_{s}")).collect();
    Ok(Built { circuit, cell: top, pins, bare })
}
