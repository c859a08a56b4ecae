//! The simulation form of a multi-finger `sg13_lv_nmos`: one card per gate finger, each with the
//! source/drain diffusion area and perimeter it has in the drawing, the form the layout extraction
//! (the kit's KLayout device extractor under klayout-pex) writes.
//!
//! Why: the kit's MOS model scales the outer gate fringe capacitance as `cfrw = 2e-16 / ng`, so one
//! `ng=15` card carries 1/15 of the fringe that 15 one-finger cards carry. The 30 um pair written
//! as one card has about 5.6 fF less drain capacitance than the extracted view, which moves the
//! tank by several per cent. Written per finger, the schematic and the extraction use the same
//! device cards. The CDL (LVS) netlist keeps one card with W, L and ng: LVS compares those.
//!
//! The geometry comes from the drawer itself ([`draw::nmos`], the same call the pair cell
//! places): the Activ rectangle cut by the GatPoly fingers gives ng + 1 diffusion columns.
//! Like the extractor, an outer column belongs to its one finger whole, and a column between two
//! fingers is shared half and half (area and perimeter). Which column is source or drain follows
//! the pair cell's wiring ([`pair::column_is_drain`]).

use super::rnet::Role;
use crate::cells::pair;
use crate::circuit::um;
use sg13g2_tech::draw::{self, MosParams};
use sg13g2_tech::{Geom, Nm, Rect, Tech};

/// One finger's card values: drain and source diffusion area (nm^2) and perimeter (nm), and
/// whether its left column is the drain.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Finger {
    pub left_is_drain: bool,
    /// Area and perimeter of the source and drain side, in nm^2 and nm; halves of a shared
    /// column are kept as doubles (a half of an odd nm^2 count is exact in f64).
    pub a_s: f64,
    pub a_d: f64,
    pub p_s: f64,
    pub p_d: f64,
}

/// The diffusion columns of a drawn NMOS, left to right: Activ between the gate fingers.
pub fn columns(t: &Tech, p: MosParams) -> Result<Vec<Rect>, String> {
    let d = draw::nmos(t, p)?;
    let act = d.active;
    let poly = t.layer("GatPoly.drawing");
    let mut gates: Vec<Rect> = d
        .layout
        .shapes
        .iter()
        .filter(|s| s.layer == poly)
        .filter_map(|s| match s.geom {
            Geom::Rect(r) if r.y0 <= act.y0 && r.y1 >= act.y1 && r.x0 > act.x0 && r.x1 < act.x1 => Some(r),
            _ => None,
        })
        .collect();
    gates.sort_by_key(|r| r.x0);
    if gates.len() != p.ng as usize {
        return Err(format!("fingers: {} gate fingers cross the Activ of an ng={} device", gates.len(), p.ng));
    }
    let mut cols = Vec::with_capacity(gates.len() + 1);
    let mut x = act.x0;
    for g in &gates {
        cols.push(Rect::new(x, act.y0, g.x0, act.y1));
        x = g.x1;
    }
    cols.push(Rect::new(x, act.y0, act.x1, act.y1));
    Ok(cols)
}

/// The per-finger values of a device, finger 0 leftmost.
pub fn fingers(t: &Tech, p: MosParams) -> Result<Vec<Finger>, String> {
    let cols = columns(t, p)?;
    let n = cols.len();
    // Share of column j that goes to one of its fingers: whole at the ends, half inside.
    let share = |j: usize| if j == 0 || j == n - 1 { 1.0 } else { 0.5 };
    let area = |j: usize| (cols[j].w() * cols[j].h()) as f64 * share(j);
    let perim = |j: usize| (2 * (cols[j].w() + cols[j].h())) as f64 * share(j);
    Ok((0..n - 1)
        .map(|i| {
            let left_is_drain = pair::column_is_drain(i);
            let (d, s) = if left_is_drain { (i, i + 1) } else { (i + 1, i) };
            Finger { left_is_drain, a_s: area(s), a_d: area(d), p_s: perim(s), p_d: perim(d) }
        })
        .collect())
}

/// nm^2 as a SPICE value in square micrometres ("0.38p" = 0.38e-12 m^2).
fn pm2(a_nm2: f64) -> String {
    let s = format!("{:.6}", a_nm2 / 1e6);
    format!("{}p", s.trim_end_matches('0').trim_end_matches('.'))
}

/// nm as a SPICE value in micrometres.
fn micro(l_nm: f64) -> String {
    let s = format!("{:.6}", l_nm / 1e3);
    format!("{}u", s.trim_end_matches('0').trim_end_matches('.'))
}

/// The simulation cards of one device: `XM<name>` for a one-finger device, `XM<name>_f<i>` per
/// finger otherwise; `nets` are drain, gate, source, bulk, and `node(net, role)` gives the
/// netlist node where a column or gate finger meets its net (the net itself without a
/// parasitic network, see views::rnet).
pub fn cards(t: &Tech, name: &str, p: MosParams, nets: &[String], node: &dyn Fn(&str, Role) -> String) -> Result<String, String> {
    cards_of(t, "sg13_lv_nmos", name, p, nets, node)
}

/// [`cards`] for a device of the kit's model `model` (sg13_lv_nmos or sg13_lv_pmos: the PMOS drawer
/// lays the same finger pattern, so its diffusion columns are the NMOS's).
pub fn cards_of(t: &Tech, model: &str, name: &str, p: MosParams, nets: &[String], node: &dyn Fn(&str, Role) -> String) -> Result<String, String> {
    let (drain, gate, source, bulk) = (&nets[0], &nets[1], &nets[2], &nets[3]);
    let f = fingers(t, p).map_err(|e| format!("{name}: {e}"))?;
    let wf: Nm = p.w / p.ng as Nm;
    let mut s = String::new();
    if f.len() > 1 {
        s += &format!(
            "* {name}: W={} L={} ng={} written as {} one-finger cards with the drawn diffusions (views::fingers)\n",
            um(p.w),
            um(p.l),
            p.ng,
            f.len()
        );
    }
    for (i, g) in f.iter().enumerate() {
        let inst = if f.len() > 1 { format!("XM{name}_f{i}") } else { format!("XM{name}") };
        let (dcol, scol) = if g.left_is_drain { (i, i + 1) } else { (i + 1, i) };
        let (d, gt, s_) = (node(drain, Role::Column(dcol)), node(gate, Role::Gate(i)), node(source, Role::Column(scol)));
        s += &format!(
            "{inst} {d} {gt} {s_} {bulk} {model} w={} l={} ng=1 m=1 as={} ad={} ps={} pd={}\n",
            um(wf),
            um(p.l),
            pm2(g.a_s),
            pm2(g.a_d),
            micro(g.p_s),
            micro(g.p_d)
        );
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::from_env().unwrap_or_else(|e| panic!("{e}: set PDK_ROOT to run the finger tests"))
    }

    #[test]
    fn pair_fingers_carry_the_extractions_values() {
        // The extracted netlist (build/sro_core/pex/sro_core_pex.spice, klayout-pex 0.6.12) writes the 30 um /
        // 15-finger pair as 15 cards of w=2u; the first finger: as=6.8e-13 ad=3.8e-13
        // ps=4.68e-06 pd=2.38e-06 (source outer), the inner ones 3.8e-13 / 2.38e-06 both sides.
        let t = tech();
        let p = MosParams { w: 30000, l: 130, ng: 15 };
        let c = cards(&t, "pair_p", p, &["outp", "outn", "tail", "VSS"].map(String::from), &|n, _| n.to_string()).unwrap();
        let lines: Vec<&str> = c.lines().filter(|l| l.starts_with('X')).collect();
        assert_eq!(lines.len(), 15);
        assert_eq!(lines[0], "XMpair_p_f0 outp outn tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u");
        assert!(lines[7].ends_with("as=0.38p ad=0.38p ps=2.38u pd=2.38u"), "{}", lines[7]);
        // 15 fingers: columns 0 (source) and 15 (drain) are the outer ones.
        assert!(lines[14].ends_with("as=0.38p ad=0.68p ps=2.38u pd=4.68u"), "{}", lines[14]);
    }

    #[test]
    fn diffusion_is_shared_out_exactly() {
        // Every column's area goes to its fingers once: the sum over fingers is the Activ area
        // outside the gates.
        let t = tech();
        for p in [MosParams { w: 16000, l: 500, ng: 8 }, MosParams { w: 30000, l: 130, ng: 15 }, MosParams { w: 2000, l: 130, ng: 1 }] {
            let d = draw::nmos(&t, p).unwrap();
            let gates = p.ng as f64 * (p.l * d.active.h()) as f64;
            let total: f64 = fingers(&t, p).unwrap().iter().map(|f| f.a_s + f.a_d).sum();
            assert_eq!(total, (d.active.w() * d.active.h()) as f64 - gates, "{p:?}");
        }
    }

    #[test]
    fn one_finger_device_keeps_its_name() {
        let t = tech();
        let c = cards(&t, "in_p", MosParams { w: 2000, l: 130, ng: 1 }, &["outn", "rfp", "VSS", "VSS"].map(String::from), &|n, _| n.to_string()).unwrap();
        assert_eq!(c, "XMin_p outn rfp VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u\n");
    }
}
