//! The negative-gm pair cell: the cross-coupled pair, its tail and mirror, and the input pair, in
//! one row inside a p+ guard ring tied to VSS.
//!
//! Wiring plan (why it is simple to check): every source/drain Metal1 strip drops to a Metal2 track
//! below the row, every gate bar rises to a Metal2 track above it; a net present above and below is
//! joined by one Metal3 vertical, which also carries it out of the ring.

use super::{DeviceMark, Marks, NetMark, Pin};
use crate::circuit::Circuit;
use sg13g2_tech::draw::{self, nmos, via_rule, Metal, MosDrawn};
use sg13g2_tech::{Layout, Nm, Rect, Tech};
use std::collections::BTreeMap;

/// Space between neighbouring Metal2 tracks (above and below the row).
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub enum TrackSpace {
    /// The wide-metal space (Mn.e), which holds whatever the tracks' widths: the design.
    #[default]
    Safe,
    /// Exactly the kit's minimum Metal2 space (Mn_b, checked as M2.b): must pass DRC.
    Minimum,
    /// One grid step under the kit's minimum Metal2 space: must fail M2.b.
    OneStepUnderMinimum,
}

/// Layout-only faults the pair cell can plant (the netlist is left as the circuit says).
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct PairFaults {
    pub no_guard_ring: bool,
    /// Space between the Metal2 tracks.
    pub track_space: TrackSpace,
    /// A Metal3 bar joining the outp and outn verticals.
    pub tank_short: bool,
    /// A gap in the outp vertical between the row and the tank.
    pub open_outp: bool,
}

pub struct PairCell {
    pub layout: Layout,
    pub ring_outer: Rect,
    /// Metal3 verticals that leave the ring upward, by net name; each rect ends at its top.
    pub up: BTreeMap<String, Rect>,
    pub pins: Vec<Pin>,
    /// The Metal2 tracks with their nets (the internal net `tail` has no pin) and where each
    /// device meets the wiring, for the parasitic estimate (views::estimate).
    pub marks: Marks,
}

/// Which terminal a device's source/drain column j (0..=ng, left to right) is wired to: even
/// columns to the source, odd ones to the drain. The wiring below and the per-finger simulation
/// cards (views::fingers) both follow it.
pub fn column_is_drain(j: usize) -> bool {
    j % 2 == 1
}

/// The pair's devices in their row order, left to right (symmetric about the tail/mirror).
pub const PAIR_ROW: [&str; 6] = ["in_n", "pair_p", "tail", "mirror", "pair_n", "in_p"];
/// Nets on the tracks below the row (source/drain), nearest the devices first (the trim bank's
/// nets follow, VSS always last: it reaches the ring's sides).
const PAIR_BOTTOM_NETS: [&str; 4] = ["outp", "outn", "tail", "q"];
/// Nets on the tracks above the row (gates), nearest the devices first.
const PAIR_TOP_NETS: [&str; 5] = ["q", "outp", "outn", "rfn", "rfp"];
/// Where each of the pair's nets' Metal3 vertical runs: over the centre of this device.
const PAIR_VERTICALS: [(&str, &str); 5] =
    [("outp", "pair_p"), ("outn", "pair_n"), ("q", "tail"), ("rfn", "in_n"), ("rfp", "in_p")];
/// Nets whose vertical is a pin on the cell's bottom edge (the trim code pins join them).
const PAIR_PINS: [&str; 3] = ["q", "rfp", "rfn"];

/// What one row holds and how it is wired: the device order, the Metal2 tracks below (source/drain)
/// and above (gates) the row, and where each net's Metal3 vertical runs. Built from the circuit: the
/// pair's devices in the middle, the trim bank's switches and pull-downs on either side
/// (`trim_sides`).
#[derive(Debug, Clone)]
pub struct RowPlan {
    pub row: Vec<String>,
    pub bottom: Vec<String>,
    pub top: Vec<String>,
    /// Net -> device whose centre its vertical runs over.
    pub over_device: Vec<(String, String)>,
    /// Net -> the x its vertical runs at (the trim capacitors' nets rise at their capacitors).
    pub at_x: Vec<(String, Nm)>,
    /// Nets whose vertical runs down to the bottom edge as a pin; the others rise out of the ring.
    pub pins: Vec<String>,
    /// Nets whose vertical is wider than a via landing (a wide trim bit carries the tank's current), with
    /// a Via2 array where it crosses its tracks.
    pub width: Vec<(String, Nm)>,
}

/// Number of trim bits in a circuit: its switches sw0, sw1, ...
pub fn trim_bits(c: &Circuit) -> usize {
    (0..).take_while(|k| c.devices.iter().any(|d| d.name == format!("sw{k}"))).count()
}

/// Which side of the pair each trim bit sits on, in order from the pair outward: the bank's two
/// halves come out about equally wide (each bit's capacitors sit right above its switch, so the
/// bit's nodes stay short: every femtofarad on them is capacitance the switch cannot remove).
pub fn trim_sides(bits: usize) -> (Vec<usize>, Vec<usize>) {
    const LEFT: [usize; 2] = [1, 4];
    const RIGHT: [usize; 3] = [0, 2, 3];
    let left: Vec<usize> = LEFT.iter().copied().filter(|k| *k < bits).collect();
    let mut right: Vec<usize> = RIGHT.iter().copied().filter(|k| *k < bits).collect();
    right.extend((LEFT.len() + RIGHT.len())..bits);
    (left, right)
}

/// The row plan for a circuit; `at_x` gives the trim nets' vertical positions (empty for a first
/// placement pass, which only needs the devices' positions).
pub fn plan(c: &Circuit, at_x: &[(String, Nm)]) -> RowPlan {
    let bits = trim_bits(c);
    let s = |v: &str| v.to_string();
    let (left, right) = trim_sides(bits);
    // Each bit's pull-down beside its switch, on the side away from the pair.
    let mut row: Vec<String> = Vec::new();
    for k in left.iter().rev() {
        row.push(format!("pd{k}"));
        row.push(format!("sw{k}"));
    }
    row.extend(PAIR_ROW.iter().map(|d| s(d)));
    for k in &right {
        row.push(format!("sw{k}"));
        row.push(format!("pd{k}"));
    }
    let mut bottom: Vec<String> = PAIR_BOTTOM_NETS.iter().map(|n| s(n)).collect();
    for k in 0..bits {
        bottom.push(format!("ta{k}"));
        bottom.push(format!("tb{k}"));
    }
    bottom.push(s("VSS"));
    let mut top: Vec<String> = PAIR_TOP_NETS.iter().map(|n| s(n)).collect();
    top.extend((0..bits).map(|k| format!("trim{k}")));
    let mut over_device: Vec<(String, String)> = PAIR_VERTICALS.iter().map(|(n, d)| (s(n), s(d))).collect();
    over_device.extend((0..bits).map(|k| (format!("trim{k}"), format!("sw{k}"))));
    let mut pins: Vec<String> = PAIR_PINS.iter().map(|n| s(n)).collect();
    pins.extend((0..bits).map(|k| format!("trim{k}")));
    RowPlan { row, bottom, top, over_device, at_x: at_x.to_vec(), pins, width: Vec::new() }
}

struct Track {
    y: Nm,
    x0: Nm,
    x1: Nm,
}

pub fn draw(t: &Tech, c: &Circuit, plan: &RowPlan, faults: PairFaults) -> Result<PairCell, String> {
    let m1 = Metal::M1.drawing(t);
    let m2 = Metal::M2.drawing(t);
    let m3 = Metal::M3.drawing(t);
    let v1 = via_rule(t, Metal::M1);
    let v2 = via_rule(t, Metal::M2);
    // A Via1/Via2 landing: cut plus end-cap enclosure on every side.
    let pad = t.rules.snap_up(v1.size + 2 * v1.enc_below.max(v1.enc_above)).max(v2.size + 2 * v2.enc_below.max(v2.enc_above));
    let track_w = pad;
    let track_space = match faults.track_space {
        TrackSpace::Safe => Metal::M2.safe_space(t),
        TrackSpace::Minimum => t.nm("Mn_b"),
        TrackSpace::OneStepUnderMinimum => t.nm("Mn_b") - t.rules.grid,
    };
    // Both terms are on the grid, so the pitch is exact and the drawn space is track_space.
    let track_pitch = t.rules.snap_up(track_w + track_space);
    let dev_gap = 4 * t.nm("M1_e").max(t.nm("Act_b"));
    let stub_w = t.rules.snap_up(t.nm("M1_a").max(t.nm("V1_a") + 2 * t.nm("V1_c1")));

    // Place the devices left to right, bottoms of Activ at y = 0.
    let mut l = Layout::new();
    let mut placed: Vec<(&str, MosDrawn, Nm)> = Vec::new();
    let mut x = 0;
    for name in plan.row.iter().map(|n| n.as_str()) {
        let d = nmos(t, c.mos(name)).map_err(|e| format!("{name}: {e}"))?;
        let dx = x - d.extent.x0;
        l.place(&d.layout, dx, 0);
        x = d.extent.x1 + dx + dev_gap;
        placed.push((name, d, dx));
    }
    let dev_bottom = placed.iter().map(|(_, d, _)| d.extent.y0).min().unwrap();
    let dev_top = placed.iter().map(|(_, d, _)| d.extent.y1).max().unwrap();
    let clear = t.nm("M1_b").max(t.nm("Mn_b"));
    let bottom_y = |i: usize| t.rules.snap(dev_bottom - clear - track_w / 2 - i as Nm * track_pitch);
    let top_y = |i: usize| t.rules.snap(dev_top + clear + track_w / 2 + i as Nm * track_pitch);
    let net_index = |list: &[String], n: &str| list.iter().position(|x| x == n);

    let mut bottom: BTreeMap<String, Track> = BTreeMap::new();
    let mut top: BTreeMap<String, Track> = BTreeMap::new();
    let reach = |tracks: &mut BTreeMap<String, Track>, net: &str, y: Nm, x: Nm| {
        let tr = tracks.entry(net.to_string()).or_insert(Track { y, x0: x, x1: x });
        tr.x0 = tr.x0.min(x);
        tr.x1 = tr.x1.max(x);
    };
    let via1 = |l: &mut Layout, x: Nm, y: Nm| {
        l.rect(v1.layer, Rect::centered(x, y, v1.size, v1.size));
        l.rect(m1, Rect::centered(x, y, pad, pad));
    };

    // Source/drain strips down to their tracks; gate stubs up to theirs.
    for (name, d, dx) in &placed {
        let nets = c.nets(name);
        let (drain, gate, source) = (&nets[0], &nets[1], &nets[2]);
        for (j, s) in d.sd.iter().enumerate() {
            let net = if column_is_drain(j) { drain } else { source };
            let i = net_index(&plan.bottom, net).ok_or_else(|| format!("{name}: net {net} has no track"))?;
            let (sx, y) = (s.cx() + dx, bottom_y(i));
            l.rect(m1, Rect::new(s.x0 + dx, y, s.x1 + dx, s.y1));
            via1(&mut l, sx, y);
            reach(&mut bottom, net, y, sx);
        }
        let i = net_index(&plan.top, gate).ok_or_else(|| format!("{name}: gate net {gate} has no track"))?;
        let gx = t.rules.snap(d.gate.cx() + dx);
        let y = top_y(i);
        l.rect(m1, Rect::new(gx - stub_w / 2, d.gate.y0, gx - stub_w / 2 + stub_w, y));
        via1(&mut l, gx, y);
        reach(&mut top, gate, y, gx);
    }

    // Metal3 verticals: join a net's tracks and carry it out of the ring.
    let centre = |dev: &str| {
        let (_, d, dx) = placed.iter().find(|(n, _, _)| *n == dev).unwrap();
        t.rules.snap(d.active.cx() + dx)
    };
    let mut vertical_x: BTreeMap<&str, Nm> = BTreeMap::new();
    for (n, d) in &plan.over_device {
        if !placed.iter().any(|(p, _, _)| p == d) {
            return Err(format!("pair: vertical of {n} over {d}, which is not in the row"));
        }
        vertical_x.insert(n.as_str(), centre(d));
    }
    for (n, x) in &plan.at_x {
        vertical_x.insert(n.as_str(), *x);
    }
    let v_width = |net: &str| plan.width.iter().find(|(n, _)| n == net).map(|(_, w)| (*w).max(pad)).unwrap_or(pad);
    for (net, x) in &vertical_x {
        let half = (v_width(net) - pad) / 2;
        for tracks in [&mut bottom, &mut top] {
            if let Some(tr) = tracks.get_mut(*net) {
                tr.x0 = tr.x0.min(*x - half);
                tr.x1 = tr.x1.max(*x + half);
            }
        }
    }

    // The guard ring around everything drawn so far; the VSS track reaches both of its sides.
    let last_bottom = bottom_y(plan.bottom.len() - 1);
    let last_top = top_y(plan.top.len() - 1);
    // The tracks reach every vertical (a trim capacitor's may stand beyond the devices).
    let (vx0, vx1) = vertical_x.iter().fold((0, 0), |(a, b), (n, x)| (a.min(*x - v_width(n)), b.max(*x + v_width(n))));
    let content = l.bbox().unwrap().union(&Rect::new(vx0, last_bottom - track_w / 2, vx1, last_top + track_w / 2));
    let ring_w = t.rules.snap_up(pad.max(t.nm("Cnt_a") + 2 * t.nm("Cnt_c")) + t.nm("Cnt_c"));
    let inner = content.grow(t.rules.snap_up(draw::ring_clearance(t).max(Metal::M1.safe_space(t)) + pad));
    let (ring, ring_outer) = draw::ptap_ring(t, inner, ring_w);
    if !faults.no_guard_ring {
        l.append(ring);
    }
    if let Some(vss) = bottom.get_mut("VSS") {
        vss.x0 = inner.x0 - ring_w / 2;
        vss.x1 = inner.x1 + ring_w / 2;
        let y = vss.y;
        for x in [vss.x0, vss.x1] {
            l.rect(v1.layer, Rect::centered(x, y, v1.size, v1.size));
        }
    }
    // Tracks at least as long as Metal2's minimum area asks (a lone gate track is otherwise a square).
    let min_len = t.rules.snap_up((t.rules.um("Mn_d") * 1e6 / track_w as f64).ceil() as Nm);
    let mut marks = Marks::default();
    for (name, d, dx) in &placed {
        marks.devices.push(DeviceMark {
            device: name.to_string(),
            active: d.active.shift(*dx, 0),
            columns: d.sd.iter().map(|s| s.shift(*dx, 0)).collect(),
            gate: d.gate.shift(*dx, 0),
        });
    }
    for (net, tr) in bottom.iter().chain(top.iter()) {
        let half = track_w / 2;
        let extra = t.rules.snap_up((min_len - (tr.x1 - tr.x0 + track_w)).max(0) / 2);
        let r = Rect::new(tr.x0 - half - extra, tr.y - half, tr.x1 + half + extra, tr.y + half);
        l.rect(m2, r);
        marks.nets.push(NetMark { net: net.clone(), metal: Metal::M2, rect: r });
    }

    let mut up = BTreeMap::new();
    let mut pins = Vec::new();
    let pin_len = 2 * pad;
    let v_top = ring_outer.y1 + Metal::M3.safe_space(t);
    let v_bottom = ring_outer.y0 - pin_len;
    for (net, x) in &vertical_x {
        let ys: Vec<Nm> = [bottom.get(*net), top.get(*net)].iter().flatten().map(|tr| tr.y).collect();
        let w = v_width(net);
        for y in &ys {
            if w == pad {
                l.rect(v2.layer, Rect::centered(*x, *y, v2.size, v2.size));
            } else {
                let enc = v2.enc_below.max(v2.enc_above);
                draw::cut_array(t, &mut l, v2.layer, Rect::centered(*x, *y, w, pad).grow(-enc), v2.size, v2.space);
            }
        }
        let is_pin = plan.pins.iter().any(|p| p == net);
        let y_lo = if is_pin { v_bottom } else { ys.iter().min().copied().unwrap() - pad / 2 };
        let y_hi = if is_pin { ys.iter().max().copied().unwrap() + pad / 2 } else { v_top };
        let vert = Rect::new(x - w / 2, y_lo, x - w / 2 + w, y_hi);
        if *net == "outp" && faults.open_outp {
            // Leave out a stretch between the highest track and the ring's top edge.
            let gap_lo = ys.iter().max().unwrap() + pad;
            l.rect(m3, Rect::new(vert.x0, vert.y0, vert.x1, gap_lo));
            l.rect(m3, Rect::new(vert.x0, gap_lo + 2 * pad, vert.x1, vert.y1));
        } else {
            l.rect(m3, vert);
        }
        if is_pin {
            pins.push(Pin::new(net, Metal::M3, Rect::new(vert.x0, v_bottom, vert.x1, v_bottom + pin_len)));
        } else {
            up.insert(net.to_string(), vert);
        }
    }
    if faults.tank_short {
        let (a, b) = (up["outp"], up["outn"]);
        let y = ring_outer.y1 - ring_w - pad;
        l.rect(m3, Rect::new(a.x0, y - pad, b.x1, y));
    }
    let bottom_side = Rect::new(ring_outer.x0, ring_outer.y0, ring_outer.x1, ring_outer.y0 + ring_w);
    let vss_pin = Rect::new(bottom_side.cx() - pad, bottom_side.y0, bottom_side.cx() + pad, bottom_side.y1);
    pins.push(Pin::new("VSS", Metal::M1, vss_pin));
    Ok(PairCell { layout: l, ring_outer, up, pins, marks })
}
