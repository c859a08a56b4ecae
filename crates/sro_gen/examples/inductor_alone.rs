//! Standalone check of the spiral inductor against the kit's own DRC and LVS decks.
//!
//! cargo run -p sro_gen --example inductor_alone -- OUTDIR [turns width_nm space_nm inner_d_nm]
//! writes OUTDIR/ind.gds (top cell `ind_test`), OUTDIR/ind.cdl and OUTDIR/ind_model.sp.
//! The layout has TopMetal2 pins/labels LA and LB on the port stubs and a p+ substrate-tie ring
//! (Metal1 labelled VSS) around the marker, so the inductor's substrate terminal is a named net.

#[path = "../src/cells/inductor.rs"]
#[allow(dead_code)]
mod inductor;

#[path = "../src/views/gds.rs"]
mod gds;

/// Write one file, creating its folder (views/mod.rs would pull in the whole crate).
pub fn write_atomic(path: &std::path::Path, bytes: &[u8]) -> Result<(), String> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    }
    std::fs::write(path, bytes).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

use sg13g2_tech::draw::{pin, ptap_ring, Metal};
use sg13g2_tech::{pt, Tech};
use std::path::PathBuf;

fn main() -> Result<(), String> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let out = PathBuf::from(args.first().ok_or("usage: inductor_alone OUTDIR [turns width space inner_d]")?);
    let num = |i: usize, dflt: i64| -> Result<i64, String> {
        args.get(i).map(|s| s.parse::<i64>().map_err(|e| format!("argument {i}: {e}"))).unwrap_or(Ok(dflt))
    };
    let p = inductor::SpiralParams {
        turns: num(1, 2)? as u32,
        width: num(2, 6000)?,
        space: num(3, 2500)?,
        inner_d: num(4, 80000)?,
    };
    let t = Tech::from_env().map_err(|e| e.to_string())?;
    let d = inductor::draw(&t, &p)?;
    let mut l = d.layout.clone();
    pin(&t, &mut l, Metal::TM2, d.port1, "LA");
    pin(&t, &mut l, Metal::TM2, d.port2, "LB");
    // Substrate tie around the cell, clear of the marker and the port stubs.
    let width = t.nm("Cnt_a") + 2 * t.nm("Cnt_c") + 2 * t.nm("Cnt_b1");
    let inner = d.extent.grow(t.nm("TM2_bR"));
    let (ring, outer) = ptap_ring(&t, inner, width);
    l.append(ring);
    l.text(Metal::M1.text(&t), "VSS", pt(outer.cx(), outer.y0 + width / 2));
    write_atomic(&out.join("ind.gds"), &gds::to_bytes("ind_test", &l)?)?;
    let cdl = format!(
        "* spiral {:?}\n.SUBCKT ind_test LA LB VSS\nL1 LA LB VSS inductor {}\n.ENDS ind_test\n",
        p,
        p.cdl_params()
    );
    write_atomic(&out.join("ind.cdl"), cdl.as_bytes())?;
    let m = inductor::lumped_model(&t, &p, 4.5e9);
    write_atomic(&out.join("ind_model.sp"), m.spice_subckt("spiral_ind_test").as_bytes())?;
    println!(
        "{:?}: marker {:.2} x {:.2} um, outer_d {:.2} um, ports {:?} {:?}",
        p,
        d.marker.w() as f64 / 1e3,
        d.marker.h() as f64 / 1e3,
        d.outer_d as f64 / 1e3,
        d.port1,
        d.port2
    );
    print!("{}", m.spice_subckt("spiral_ind_test"));
    Ok(())
}
