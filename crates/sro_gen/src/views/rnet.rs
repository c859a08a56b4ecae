//! Resistance of the drawn wiring, for the pre-layout simulation netlist: each net's metal as a
//! resistor network from its pin to its device terminals, reduced to a few resistors between those
//! terminals. Sheet and via resistances come from the kit's ITF (RPSQ, RPV); no process number is
//! typed here.
//!
//! Method:
//!
//! 1. **Network.** Every Metal1..TopMetal2 shape of a net (the pieces of [`super::estimate`]) is
//!    a strip along its longer side. The places where something joins it are nodes on that strip:
//!    a shape of the same level it overlaps or abuts (one node shared by both, at the middle of
//!    the common part), a via cut (one node on the shape below and one on the shape above, with
//!    the via's RPV between them: arrays come out in parallel), the net's pin text, and the
//!    contacts of the device terminals. Between neighbouring nodes along a shape the resistance is
//!    `RPSQ * distance / width`. This is DC resistance, as the extraction gives it.
//! 2. **Device terminals** ([`crate::cells::DeviceMark`]). Each contact cut under a
//!    source/drain Metal1 strip joins the strip to the device's terminal node through the ITF's
//!    Activ-to-Metal1 RPV. Each contact on the gate's Metal1 bar joins it through the
//!    GatPoly-to-Metal1 RPV plus the poly finger below it, `RPSQ_poly (d + W/3) / L`: `d` from
//!    the contact down to the Activ edge, and a third of the finger over the channel (a finger
//!    fed from one end). All source/drain columns of one device on one net are one terminal, and
//!    all gate fingers of a device are one terminal (the fingers switch together).
//! 3. **Reduction.** The network is reduced onto its terminals (pin, and one per device and role)
//!    by eliminating every other node (Kron reduction, exact at DC): what is left is one resistor
//!    between each pair of terminals. The pin keeps the net's name; a device terminal is called
//!    `<net>.<device>` (source/drain) or `<net>.<device>.g` (gate), and the per-finger device cards
//!    ([`super::fingers`]) connect there.
//!
//! Not covered: the ground net (it stands for the substrate and stays one node), the MIM plates
//! (the capacitors sit on the pin's node), diffusion resistance, and the skin effect.

use super::estimate::{contains, overlap, touch, Dsu, Index, Wiring};
use crate::cells::Marks;
use sg13g2_tech::{pt, Geom, Layout, Nm, Pt, Rect, Tech};
use std::collections::{BTreeMap, BTreeSet};

/// Which terminal of a device a net meets: a source/drain column (index left to right, as in
/// [`crate::cells::DeviceMark::columns`]) or a gate finger (index left to right).
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Role {
    Column(usize),
    Gate(usize),
}

/// The smallest share of a node's charge that is put on a terminal (see `RNet::weights`).
const MIN_SHARE: f64 = 0.1;

/// Nodes along one shape: whether it runs along x, and (position, node) sorted by position.
#[derive(Debug, Clone)]
struct Chain {
    along_x: bool,
    points: Vec<(Nm, usize)>,
}

/// The reduced resistance networks of every net.
#[derive(Debug, Clone, Default)]
pub struct RNet {
    /// (net, device, role) -> netlist node.
    terms: BTreeMap<(String, String, Role), String>,
    /// Shape id -> its nodes.
    chains: BTreeMap<usize, Chain>,
    /// Node -> how a charge put on it shares out among the net's terminals: the node's DC
    /// potential with one terminal at 1 V and the others at 0 (the weights sum to 1).
    weights: Vec<Vec<(String, f64)>>,
    /// Gate fingers: (net, poly finger, netlist node), for the poly's capacitance.
    fingers: Vec<(String, Rect, String)>,
    /// Net -> the node that stands for it where nothing nearer is known.
    main: BTreeMap<String, String>,
    /// (net, node a, node b, ohm).
    cards: Vec<(String, String, String, f64)>,
    /// Per net: one line of what the network holds.
    summary: Vec<String>,
    pub notes: Vec<String>,
}

impl RNet {
    /// The netlist node of a device terminal on a net (the net's name when it has no network).
    pub fn terminal(&self, net: &str, device: &str, role: Role) -> String {
        self.terms.get(&(net.to_string(), device.to_string(), role)).cloned().unwrap_or_else(|| net.to_string())
    }

    /// The netlist nodes, with weights that sum to 1, over which a charge at a point on a shape
    /// shares out (see `weights`).
    pub(crate) fn attach(&self, w: &Wiring, id: usize, p: Pt) -> Vec<(String, f64)> {
        let Some(net) = w.net(id) else { return Vec::new() };
        let fallback = || vec![(self.main.get(net).cloned().unwrap_or_else(|| net.to_string()), 1.0)];
        if w.levels[w.shapes[id].0].metal.is_none() {
            // Poly: the gate finger nearest the point.
            let dist = |r: &Rect| (r.x0 - p.x).max(p.x - r.x1).max(0) + (r.y0 - p.y).max(p.y - r.y1).max(0);
            let f = self.fingers.iter().filter(|(n, _, _)| n == net).min_by_key(|(_, r, node)| (dist(r), node.clone()));
            return match f {
                Some((_, _, node)) => vec![(node.clone(), 1.0)],
                None => fallback(),
            };
        }
        let Some(ch) = self.chains.get(&id) else { return fallback() };
        let u = if ch.along_x { p.x } else { p.y };
        let k = ch.points.partition_point(|(pos, _)| *pos < u);
        let cand = [k.checked_sub(1), (k < ch.points.len()).then_some(k)];
        let best = cand.iter().flatten().min_by_key(|&&i| (ch.points[i].0 - u).abs()).map(|&i| ch.points[i].1);
        match best {
            Some(n) if !self.weights[n].is_empty() => self.weights[n].clone(),
            _ => fallback(),
        }
    }

    /// Commented R cards.
    pub fn spice_cards(&self) -> String {
        let mut s = String::new();
        s += "* Resistance: each net's metal as strips between its joins (RPSQ distance / width), via cuts and\n";
        s += "* contacts (RPV), poly fingers (RPSQ (d + W/3) / L), reduced onto the pin and the device terminals.\n";
        for l in &self.summary {
            s += &format!("*   {l}\n");
        }
        for (i, (_, a, b, r)) in self.cards.iter().enumerate() {
            s += &format!("Rest{} {a} {b} {r:.4}\n", i + 1);
        }
        s
    }

    pub(crate) fn build(t: &Tech, layout: &Layout, marks: &Marks, w: &Wiring) -> Result<RNet, String> {
        let stack = &t.stack;
        let rpv = |from: &str, to: &str| -> Result<f64, String> {
            stack
                .vias
                .iter()
                .find(|v| v.from == from && v.to == to)
                .map(|v| v.rpv)
                .ok_or_else(|| format!("rnet: no ITF via from {from} to {to}"))
        };
        let rpsq = |name: &str| stack.conductor(name).map(|c| c.1).map_err(|e| e.to_string());
        let mut level_rpsq = Vec::new();
        for l in &w.levels {
            level_rpsq.push(match l.metal {
                Some(m) => Some(rpsq(m.name())?),
                None => None,
            });
        }
        let cont_sd = rpv("Activ", "Metal1")?;
        let cont_gate = rpv("GatPoly", "Metal1")?;
        let poly_rsq = rpsq("GatPoly")?;
        let cont = t.layer("Cont.drawing");
        let poly = t.layer("GatPoly.drawing");
        let rects_on = |layer| -> Vec<Rect> {
            layout
                .shapes
                .iter()
                .filter(|s| s.layer == layer)
                .filter_map(|s| if let Geom::Rect(r) = s.geom { Some(r) } else { None })
                .collect()
        };
        let conts = rects_on(cont);
        let polys = rects_on(poly);
        let mut cont_index = Index::new(10_000);
        for (i, r) in conts.iter().enumerate() {
            cont_index.insert(i, r);
        }
        let m1 = w.level_of_metal[&sg13g2_tech::draw::Metal::M1];

        let mut rn = RNet::default();
        let nets: BTreeSet<String> = w.net_of.values().cloned().collect();
        for net in nets {
            if w.shorted.contains(&net) {
                rn.notes.push(format!("net {net} is shorted to another: no resistance network"));
                continue;
            }
            let ids: Vec<usize> = (0..w.shapes.len()).filter(|&i| w.net(i) == Some(net.as_str()) && w.levels[w.shapes[i].0].metal.is_some()).collect();
            if ids.is_empty() {
                continue;
            }
            let mine: BTreeSet<usize> = ids.iter().copied().collect();
            let base = rn.weights.len();
            let mut count = 0usize;
            let mut new_node = || {
                count += 1;
                base + count - 1
            };
            let mut points: BTreeMap<usize, Vec<(Pt, usize)>> = BTreeMap::new();
            let mut res: Vec<(usize, usize, f64)> = Vec::new();
            // Joins on one level.
            for &i in &ids {
                let (lv, r) = w.shapes[i];
                for o in w.index[lv].near(&r) {
                    if o > i && mine.contains(&o) && touch(&r, &w.shapes[o].1) {
                        let s = w.shapes[o].1;
                        let p = pt((r.x0.max(s.x0) + r.x1.min(s.x1)) / 2, (r.y0.max(s.y0) + r.y1.min(s.y1)) / 2);
                        let n = new_node();
                        points.entry(i).or_default().push((p, n));
                        points.entry(o).or_default().push((p, n));
                    }
                }
            }
            // Via cuts.
            let mut n_cuts = 0;
            for c in &w.cuts {
                let (Some(lo_m), Some(hi_m)) = (w.levels[c.lo].metal, w.levels[c.hi].metal) else { continue };
                let on = |lv: usize| -> Vec<usize> {
                    w.index[lv].near(&c.rect).into_iter().filter(|o| mine.contains(o) && overlap(&c.rect, &w.shapes[*o].1).is_some()).collect()
                };
                let (lo, hi) = (on(c.lo), on(c.hi));
                if lo.is_empty() || hi.is_empty() {
                    continue;
                }
                let p = pt(c.rect.cx(), c.rect.cy());
                let (nl, nh) = (new_node(), new_node());
                for o in lo {
                    points.entry(o).or_default().push((p, nl));
                }
                for o in hi {
                    points.entry(o).or_default().push((p, nh));
                }
                res.push((nl, nh, rpv(lo_m.name(), hi_m.name())?));
                n_cuts += 1;
            }
            // Terminals: the pin, then the devices' terminals.
            let mut terminals: BTreeMap<usize, String> = BTreeMap::new();
            let mut port = None;
            for (lv, p, name) in &w.texts {
                if *name != net {
                    continue;
                }
                if let Some(&o) = ids.iter().find(|&&o| w.shapes[o].0 == *lv && contains(&w.shapes[o].1, *p)) {
                    let n = *port.get_or_insert_with(&mut new_node);
                    points.entry(o).or_default().push((*p, n));
                    terminals.insert(n, net.clone());
                }
            }
            if port.is_none() {
                // A net with no pin (an internal node) keeps its name at its highest shape: where a trim bit's
                // MIM bottom plate sits on its node (the netlist's capacitor cards use the bare net name).
                if let Some(&o) = ids.iter().max_by_key(|&&o| (w.shapes[o].1.y1, w.shapes[o].0, std::cmp::Reverse(w.shapes[o].1.x0))) {
                    let r = w.shapes[o].1;
                    let n = new_node();
                    points.entry(o).or_default().push((pt(r.cx(), r.cy()), n));
                    terminals.insert(n, net.clone());
                }
            }
            let m1_shape_at = |p: Pt| ids.iter().copied().find(|&o| w.shapes[o].0 == m1 && contains(&w.shapes[o].1, p));
            let mut groups: BTreeMap<(String, Role), usize> = BTreeMap::new();
            let mut finger_rects: BTreeMap<(String, usize), Rect> = BTreeMap::new();
            let mut n_contacts = 0;
            for dm in &marks.devices {
                let act = dm.active;
                // The gate fingers: poly across the Activ, left to right.
                let mut fingers: Vec<Rect> =
                    polys.iter().copied().filter(|g| g.y0 <= act.y0 && g.y1 >= act.y1 && g.x0 > act.x0 && g.x1 < act.x1).collect();
                fingers.sort_by_key(|g| g.x0);
                for (i, f) in fingers.iter().enumerate() {
                    finger_rects.insert((dm.device.clone(), i), *f);
                }
                // Each contact cut on a Metal1 strip of this net joins it to the terminal `role(cut)`
                // through `r(cut)`.
                let mut join = |strip: &Rect, role: &dyn Fn(&Rect) -> Option<Role>, r: &dyn Fn(&Rect) -> f64| {
                    if m1_shape_at(pt(strip.cx(), strip.cy())).is_none() {
                        return;
                    }
                    for k in cont_index.near(strip) {
                        let c = conts[k];
                        let p = pt(c.cx(), c.cy());
                        let (true, Some(o), Some(role)) = (overlap(&c, strip).is_some(), m1_shape_at(p), role(&c)) else { continue };
                        let g = *groups.entry((dm.device.clone(), role)).or_insert_with(&mut new_node);
                        let n = new_node();
                        points.entry(o).or_default().push((p, n));
                        res.push((n, g, r(&c)));
                        n_contacts += 1;
                    }
                };
                for (j, col) in dm.columns.iter().enumerate() {
                    join(col, &|_| Some(Role::Column(j)), &|_| cont_sd);
                }
                let finger_of = |c: &Rect| fingers.iter().position(|g| g.x0 <= c.cx() && c.cx() <= g.x1);
                let gate_r = |c: &Rect| -> f64 {
                    match finger_of(c) {
                        Some(i) => {
                            let len = (c.cy() - act.y1) as f64 + act.h() as f64 / 3.0;
                            cont_gate + poly_rsq * len / fingers[i].w() as f64
                        }
                        None => cont_gate,
                    }
                };
                join(&dm.gate, &|c| finger_of(c).map(Role::Gate), &gate_r);
            }
            for ((device, role), n) in &groups {
                let name = match role {
                    Role::Column(j) => format!("{net}.{device}.{j}"),
                    Role::Gate(i) => format!("{net}.{device}.g{i}"),
                };
                if let Role::Gate(i) = role {
                    if let Some(f) = finger_rects.get(&(device.clone(), *i)) {
                        rn.fingers.push((net.clone(), *f, name.clone()));
                    }
                }
                terminals.insert(*n, name.clone());
                rn.terms.insert((net.clone(), device.clone(), *role), name);
            }
            // Strips: resistance between neighbouring nodes along each shape.
            let total = count;
            let mut dsu = Dsu((0..total).collect());
            for (o, pts) in &points {
                let r = w.shapes[*o].1;
                let along_x = r.w() >= r.h();
                let width = if along_x { r.h() } else { r.w() } as f64;
                let rsq = level_rpsq[w.shapes[*o].0].unwrap();
                let mut v: Vec<(Nm, usize)> = pts.iter().map(|(p, n)| (if along_x { p.x } else { p.y }, *n)).collect();
                v.sort_unstable();
                for pair in v.windows(2) {
                    let ((u0, a), (u1, b)) = (pair[0], pair[1]);
                    if u1 == u0 {
                        dsu.join(a - base, b - base);
                    } else {
                        res.push((a, b, rsq * (u1 - u0) as f64 / width));
                    }
                }
                rn.chains.insert(*o, Chain { along_x, points: v });
            }
            // Conductance graph on the merged nodes.
            let rep = |dsu: &mut Dsu, n: usize| dsu.find(n - base);
            let mut g: BTreeMap<usize, BTreeMap<usize, f64>> = BTreeMap::new();
            for &(a, b, r) in &res {
                let (a, b) = (rep(&mut dsu, a), rep(&mut dsu, b));
                if a == b {
                    continue;
                }
                let c = 1.0 / r.max(1e-6);
                *g.entry(a).or_default().entry(b).or_insert(0.0) += c;
                *g.entry(b).or_default().entry(a).or_insert(0.0) += c;
            }
            let term_rep: BTreeMap<usize, String> = terminals.iter().map(|(n, s)| (rep(&mut dsu, *n), s.clone())).collect();
            // Reduction: eliminate the nodes that are not terminals and have at most three
            // neighbours, fewest first (star-mesh: exact, and never more resistors than before).
            let mut inner: BTreeSet<(usize, usize)> =
                g.iter().filter(|(n, _)| !term_rep.contains_key(n)).map(|(n, nb)| (nb.len(), *n)).collect();
            let mut elim: Vec<(usize, BTreeMap<usize, f64>)> = Vec::new();
            while inner.first().map(|f| f.0 <= 3).unwrap_or(false) {
                let (_, k) = inner.pop_first().unwrap();
                let nb = g.remove(&k).unwrap_or_default();
                elim.push((k, nb.clone()));
                let sum: f64 = nb.values().sum();
                for a in nb.keys() {
                    let e = g.get_mut(a).unwrap();
                    e.remove(&k);
                }
                let keys: Vec<usize> = nb.keys().copied().collect();
                for (i, a) in keys.iter().enumerate() {
                    for b in &keys[i + 1..] {
                        let c = nb[a] * nb[b] / sum;
                        *g.get_mut(a).unwrap().entry(*b).or_insert(0.0) += c;
                        *g.get_mut(b).unwrap().entry(*a).or_insert(0.0) += c;
                    }
                }
                for a in &keys {
                    if !term_rep.contains_key(a) {
                        // Re-key the neighbour by its new degree.
                        let d = g[a].len();
                        inner.retain(|(_, n)| n != a);
                        inner.insert((d, *a));
                    }
                }
            }
            // Each node's potential with one terminal at 1 V and the others at 0, by back
            // substitution in the reverse order of elimination.
            if term_rep.len() < 2 {
                // One terminal: no current flows in the net's metal; it stays one node.
                for _ in 0..total {
                    rn.weights.push(vec![(net.clone(), 1.0)]);
                }
                rn.terms.retain(|(n, _, _), _| *n != net);
                rn.fingers.retain(|(n, _, _)| *n != net);
                rn.main.insert(net.clone(), net.clone());
                continue;
            }
            // The nodes left: terminals, and the branch points that had more than three
            // neighbours (named <net>.n<k>).
            let mut tlist: Vec<(usize, String)> = term_rep.iter().map(|(n, s)| (*n, s.clone())).collect();
            let survivors: BTreeSet<usize> = inner.iter().map(|(_, n)| *n).collect();
            for (k, n) in survivors.iter().enumerate() {
                tlist.push((*n, format!("{net}.n{k}")));
            }
            let mut share: BTreeMap<usize, Vec<f64>> = BTreeMap::new();
            for (i, (n, _)) in tlist.iter().enumerate() {
                let mut v = vec![0.0; tlist.len()];
                v[i] = 1.0;
                share.insert(*n, v);
            }
            for (k, nb) in elim.iter().rev() {
                let sum: f64 = nb.values().sum();
                let mut v = vec![0.0; tlist.len()];
                for (a, c) in nb {
                    if let Some(va) = share.get(a) {
                        for (x, y) in v.iter_mut().zip(va) {
                            *x += c * y / sum;
                        }
                    }
                }
                share.insert(*k, v);
            }
            for n in 0..total {
                let r = rep(&mut dsu, base + n);
                let ws = match share.get(&r) {
                    Some(v) => {
                        // Shares under MIN_SHARE are dropped and the rest scaled up: the charge
                        // is kept, and the netlist is spared a card for every small share.
                        let kept: Vec<(String, f64)> =
                            tlist.iter().zip(v).filter(|(_, x)| **x >= MIN_SHARE).map(|((_, s), x)| (s.clone(), *x)).collect();
                        let sum: f64 = kept.iter().map(|k| k.1).sum();
                        kept.into_iter().map(|(s, x)| (s, x / sum)).collect()
                    }
                    None => Vec::new(),
                };
                rn.weights.push(ws);
            }
            // Every node left must reach the others through the metal.
            let pos: BTreeMap<usize, usize> = tlist.iter().enumerate().map(|(i, (n, _))| (*n, i)).collect();
            let mut reach = Dsu((0..tlist.len()).collect());
            let mut cards = Vec::new();
            for (i, (na, sa)) in tlist.iter().enumerate() {
                for (nb, c) in g.get(na).into_iter().flatten() {
                    let j = pos[nb];
                    if j > i && *c > 1e-12 {
                        reach.join(i, j);
                        cards.push((net.clone(), sa.clone(), tlist[j].1.clone(), 1.0 / c));
                    }
                }
            }
            let connected = (0..tlist.len()).all(|i| reach.find(i) == reach.find(0));
            let listed: Vec<&str> = term_rep.values().map(|s| s.as_str()).collect();
            if !connected {
                rn.notes.push(format!("net {net}: its {} terminals are not all joined by metal: no resistance network", listed.len()));
                // One node for the whole net, under its own name.
                rn.terms.retain(|(n, _, _), _| *n != net);
                rn.fingers.retain(|(n, _, _)| *n != net);
                for x in rn.weights[base..].iter_mut() {
                    *x = vec![(net.clone(), 1.0)];
                }
                rn.main.insert(net.clone(), net.clone());
                continue;
            }
            rn.main.insert(net.clone(), if port.is_some() { net.clone() } else { tlist[0].1.clone() });
            rn.summary.push(format!(
                "{net}: {} shapes, {n_cuts} via cuts, {n_contacts} contacts -> {} terminals, {} branch nodes, {} resistors",
                ids.len(),
                term_rep.len(),
                tlist.len() - term_rep.len(),
                cards.len()
            ));
            rn.cards.extend(cards);
        }
        Ok(rn)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::views::estimate::estimate;
    use sg13g2_tech::draw::{via_rule, Metal};

    fn tech() -> Tech {
        Tech::from_env().unwrap_or_else(|e| panic!("{e}: set PDK_ROOT to run the resistance tests"))
    }

    #[test]
    fn pin_to_contact_by_hand() {
        // Pin text at the left end of a Metal2 line (20 um x 0.5 um); at its right end a Via1 down
        // to a vertical Metal1 strip (0.5 um wide) whose one contact, 5 um lower, is a device's
        // source/drain column. By hand from sg13g2_typ.itf (RPSQ Metal2 0.088, Metal1 0.110; RPV
        // Via1 9, Activ-Metal1 contact 17): 0.088 * 19.5 / 0.5 + 9 + 0.110 * 5 / 0.5 + 17 = 30.532 ohm.
        let t = tech();
        let mut l = Layout::new();
        let line = Rect::new(0, 0, 20_000, 500);
        let strip = Rect::new(19_500, -5_000, 20_000, 500);
        l.rect(Metal::M2.drawing(&t), line);
        l.rect(Metal::M1.drawing(&t), strip);
        l.rect(via_rule(&t, Metal::M1).layer, Rect::centered(19_750, 250, 190, 190));
        l.rect(t.layer("Cont.drawing"), Rect::centered(19_750, -4_750, 160, 160));
        l.text(Metal::M2.text(&t), "a", pt(250, 250));
        let dev = crate::cells::DeviceMark {
            device: "d".into(),
            active: Rect::new(19_000, -5_500, 21_000, -4_000),
            columns: vec![strip],
            gate: Rect::new(50_000, 50_000, 51_000, 51_000),
        };
        let marks = Marks { nets: vec![], devices: vec![dev] };
        let e = estimate(&t, &l, &marks, "VSS").unwrap();
        assert_eq!(e.node("a", "d", Role::Column(0)), "a.d.0");
        assert_eq!(e.rnet.cards.len(), 1, "{:?}", e.rnet.cards);
        let (_, a, b, r) = &e.rnet.cards[0];
        assert_eq!((a.as_str(), b.as_str()), ("a", "a.d.0"));
        assert!((r - 30.532).abs() < 1e-9, "{r}");
        // The line's capacitance sits on the pin's node, the strip's on the device's.
        assert!(e.caps.keys().any(|(x, y)| x == "VSS" && y == "a") && e.caps.keys().any(|(x, y)| x == "VSS" && y == "a.d.0"), "{:?}", e.caps.keys());
    }
}
