//! `sro-gen spiral`: draw one spiral alone and print its model as TSV.
//!
//!   sro-gen spiral --turns N --width W --space S --inner-d D [--style single|symmetric] [--freq F] [--gds FILE] [--sweep FILE]
//!
//! W, S, D in um (on the kit's grid), F in Hz (default 4.5e9). Prints `quantity value unit` rows:
//! L_dc, R_dc, and at F: L_se, Q_se (port 2 grounded), L_diff, Q_diff (Zdiff = Z11-Z12-Z21+Z22),
//! then srf_se, srf_diff, and the second method and model internals. `--sweep FILE` writes the
//! model and its lumped network from 0.1 to 20 GHz; `--gds FILE` the drawn spiral. `--style symmetric`
//! draws and models the interleaved differential spiral (cells::inductor_sym) instead of the
//! single-ended one (temporary: for checking the model against the measured symmetric L6n2).

use crate::cells::inductor::{self, SpiralParams};
use crate::cells::inductor_sym;
use crate::cells::spiral_model::{self, l_of, lumped, q_of, Corner, MetalCorner, Placed};
use crate::views;
use sg13g2_tech::{Nm, Tech};
use std::path::PathBuf;

pub struct SpiralArgs {
    pub params: SpiralParams,
    /// Draw the symmetric (differential) spiral instead of the single-ended one.
    pub symmetric: bool,
    pub freq: f64,
    pub gds: Option<PathBuf>,
    pub sweep: Option<PathBuf>,
    pub corner: Corner,
    /// What-if: the substrate branch (ohm, F) instead of the computed one.
    pub substrate: Option<(f64, f64)>,
}

pub fn usage() -> &'static str {
    "usage: sro-gen spiral --turns N --width W --space S --inner-d D [--freq F] [--metal min|typ|max] [--temp C]\n\
     \x20                     [--style single|symmetric] [--substrate R_OHM:C_FF] [--gds FILE] [--sweep FILE]\n\
     \x20 W, S, D in um (on the kit's 5 nm grid; D on 10 nm), F in Hz (default 4.5e9, 1e8..2e10)\n\
     \x20 --substrate: a what-if substrate return (spreading R and C of the footprint) instead of the computed one\n"
}

/// Micrometres to nm: a finite number, at most 3 decimals, 0 < v <= 1000 um.
fn um_to_nm(name: &str, v: &str) -> Result<Nm, String> {
    let x: f64 = v.trim().parse().map_err(|_| format!("--{name} {v}: not a number (um)"))?;
    if !x.is_finite() || x <= 0.0 || x > 1000.0 {
        return Err(format!("--{name} {v}: out of range (0 < value <= 1000 um)"));
    }
    let nm = (x * 1000.0).round();
    if (nm - x * 1000.0).abs() > 1e-6 {
        return Err(format!("--{name} {v}: finer than 1 nm"));
    }
    Ok(nm as Nm)
}

pub fn parse(args: &[String]) -> Result<SpiralArgs, String> {
    let (mut turns, mut width, mut space, mut inner) = (None, None, None, None);
    let mut freq = 4.5e9;
    let mut gds = None;
    let mut sweep = None;
    let mut corner = Corner::TYPICAL;
    let mut substrate = None;
    let mut symmetric = false;
    let mut it = args.iter();
    while let Some(a) = it.next() {
        let mut val = || it.next().cloned().ok_or(format!("{a} needs a value"));
        match a.as_str() {
            "--turns" => {
                let v = val()?;
                let n: u32 = v.trim().parse().map_err(|_| format!("--turns {v}: not a whole number"))?;
                if !(1..=20).contains(&n) {
                    return Err(format!("--turns {n}: out of range 1..20"));
                }
                turns = Some(n);
            }
            "--width" => width = Some(um_to_nm("width", &val()?)?),
            "--space" => space = Some(um_to_nm("space", &val()?)?),
            "--inner-d" => inner = Some(um_to_nm("inner-d", &val()?)?),
            "--freq" => {
                let v = val()?;
                let f: f64 = v.trim().parse().map_err(|_| format!("--freq {v}: not a number (Hz)"))?;
                if !(1e8..=2e10).contains(&f) {
                    return Err(format!("--freq {v}: out of range 1e8..2e10 Hz"));
                }
                freq = f;
            }
            "--metal" => {
                corner.metal = match val()?.as_str() {
                    "min" => MetalCorner::Min,
                    "typ" => MetalCorner::Typ,
                    "max" => MetalCorner::Max,
                    o => return Err(format!("--metal {o}: expected min, typ or max")),
                }
            }
            "--temp" => {
                let v = val()?;
                let t: f64 = v.trim().parse().map_err(|_| format!("--temp {v}: not a number (C)"))?;
                if !(-55.0..=150.0).contains(&t) {
                    return Err(format!("--temp {v}: out of range -55..150 C"));
                }
                corner.temp_c = t;
            }
            "--style" => {
                symmetric = match val()?.as_str() {
                    "single" => false,
                    "symmetric" => true,
                    o => return Err(format!("--style {o}: expected single or symmetric")),
                }
            }
            "--substrate" => {
                let v = val()?;
                let bad = || format!("--substrate {v}: expected R_OHM:C_FF, both positive");
                let (r, cf) = v.split_once(':').ok_or_else(bad)?;
                let (r, cf): (f64, f64) = (r.parse().map_err(|_| bad())?, cf.parse().map_err(|_| bad())?);
                if !(r > 0.0 && r < 1e9 && cf > 0.0 && cf < 1e6) {
                    return Err(bad());
                }
                substrate = Some((r, cf * 1e-15));
            }
            "--gds" => gds = Some(PathBuf::from(val()?)),
            "--sweep" => sweep = Some(PathBuf::from(val()?)),
            "-h" | "--help" => {
                print!("{}", usage());
                std::process::exit(0);
            }
            o => return Err(format!("unknown argument '{o}' (try sro-gen spiral --help)")),
        }
    }
    let need = |v: Option<Nm>, n: &str| v.ok_or(format!("missing --{n}"));
    Ok(SpiralArgs {
        params: SpiralParams {
            turns: turns.ok_or("missing --turns")?,
            width: need(width, "width")?,
            space: need(space, "space")?,
            inner_d: need(inner, "inner-d")?,
        },
        symmetric,
        freq,
        gds,
        sweep,
        corner,
        substrate,
    })
}

pub fn run(a: &SpiralArgs) -> Result<String, String> {
    let t = Tech::from_env().map_err(|e| e.to_string())?;
    let (drawn, l_sheet) = if a.symmetric {
        let cl = inductor_sym::centre_line_symmetric(&t, &a.params)?;
        (inductor_sym::draw_symmetric(&t, &a.params)?, inductor::current_sheet_l_of(cl.turns as usize, cl.outer_d, cl.inner_d))
    } else {
        (inductor::draw(&t, &a.params)?, inductor::current_sheet_l(&t, &a.params)?)
    };
    let build = |corner: Corner| {
        if a.symmetric {
            let cl = inductor_sym::centre_line_symmetric(&t, &a.params)?;
            spiral_model::build_lines(&t, &[(cl, 0.0, 0.0)], corner, 1.0)
        } else {
            spiral_model::build(&t, &[Placed { params: a.params, dx: 0.0, dy: 0.0 }], corner, 1.0)
        }
    };
    let mut m = build(a.corner)?;
    if let Some((r, c)) = a.substrate {
        m.set_substrate(0, r, c);
    }
    // The lumped network the netlists carry: fitted at the typical corner, scaled to this one.
    let typ = if a.corner == Corner::TYPICAL {
        None
    } else {
        let mut typ = build(Corner::TYPICAL)?;
        if let Some((r, c)) = a.substrate {
            typ.set_substrate(0, r, c);
        }
        Some(typ)
    };
    let lm = lumped::fit(typ.as_ref().unwrap_or(&m), 0)?;
    let k = lumped::k_at(&lm, a.corner);
    let info = &m.spirals[0];
    let (se, df) = m.se_diff(0, a.freq)?;
    let srf_se = m.srf(0, false)?;
    let srf_diff = m.srf(0, true)?;
    let ghz = |v: Option<f64>| v.map(|x| format!("{:.4}", x * 1e-9)).unwrap_or_else(|| "nan".into());
    let mut out = String::from("quantity\tvalue\tunit\n");
    let mut row = |q: &str, v: String, u: &str| out += &format!("{q}\t{v}\t{u}\n");
    row("L_dc", format!("{:.5}", info.l_dc * 1e9), "nH");
    row("R_dc", format!("{:.5}", info.r_dc), "ohm");
    row("L_se", format!("{:.5}", l_of(se, a.freq) * 1e9), "nH");
    row("Q_se", format!("{:.4}", q_of(se)), "-");
    row("L_diff", format!("{:.5}", l_of(df, a.freq) * 1e9), "nH");
    row("Q_diff", format!("{:.4}", q_of(df)), "-");
    row("srf_se", ghz(srf_se), "GHz");
    row("srf_diff", ghz(srf_diff), "GHz");
    if a.symmetric {
        row("style", "symmetric".to_string(), "-");
    }
    row("freq", format!("{:.6}", a.freq * 1e-9), "GHz");
    row("L_sheet", format!("{:.5}", l_sheet * 1e9), "nH");
    row("outer_d", format!("{:.3}", info.outer_d * 1e6), "um");
    row("inner_d", format!("{:.3}", info.inner_d * 1e6), "um");
    row("len_tm2", format!("{:.2}", info.len_tm2 * 1e6), "um");
    row("len_tm1", format!("{:.2}", info.len_tm1 * 1e6), "um");
    row("turns", format!("{}", info.turns), "count");
    row("via_arrays", format!("{}", info.vias), "count");
    row("c_ox", format!("{:.3}", info.c_ox * 1e15), "fF");
    row("c_couple", format!("{:.3}", m.net.couplings.iter().map(|c| c.2).sum::<f64>() * 1e15), "fF");
    row("r_sub", format!("{:.2}", info.r_sub), "ohm");
    row("c_sub", format!("{:.3}", info.c_sub * 1e15), "fF");
    row("filaments", format!("{}", m.net.peec.filaments), "count");
    let (lse, ldf) = lumped::se_diff(lm.z2(a.freq, k));
    let lsrf = |diff: bool| {
        spiral_model::first_resonance(|f| {
            let (x, y) = lumped::se_diff(lm.z2(f, k));
            Ok(if diff { y.im } else { x.im })
        })
    };
    row("L_se_lumped", format!("{:.5}", l_of(lse, a.freq) * 1e9), "nH");
    row("Q_se_lumped", format!("{:.4}", q_of(lse)), "-");
    row("L_diff_lumped", format!("{:.5}", l_of(ldf, a.freq) * 1e9), "nH");
    row("Q_diff_lumped", format!("{:.4}", q_of(ldf)), "-");
    row("srf_se_lumped", ghz(lsrf(false)?), "GHz");
    row("srf_diff_lumped", ghz(lsrf(true)?), "GHz");
    row("metal_corner", a.corner.metal.name().to_string(), "-");
    row("temp", format!("{}", a.corner.temp_c), "C");
    if let Some(p) = &a.gds {
        let bytes = views::gds::to_bytes("spiral", &drawn.layout)?;
        std::fs::write(p, bytes).map_err(|e| format!("cannot write {}: {e}", p.display()))?;
    }
    if let Some(p) = &a.sweep {
        let mut s = String::from("f_ghz\tL_se_nh\tQ_se\tL_diff_nh\tQ_diff\tL_se_lumped_nh\tQ_se_lumped\tL_diff_lumped_nh\tQ_diff_lumped\n");
        for i in 0..=60 {
            let f = 1e8 * 200f64.powf(i as f64 / 60.0);
            let (se, df) = m.se_diff(0, f)?;
            let (a2, b2) = lumped::se_diff(lm.z2(f, k));
            s += &format!(
                "{:.5}\t{:.5}\t{:.4}\t{:.5}\t{:.4}\t{:.5}\t{:.4}\t{:.5}\t{:.4}\n",
                f * 1e-9,
                l_of(se, f) * 1e9,
                q_of(se),
                l_of(df, f) * 1e9,
                q_of(df),
                l_of(a2, f) * 1e9,
                q_of(a2),
                l_of(b2, f) * 1e9,
                q_of(b2)
            );
        }
        std::fs::write(p, s).map_err(|e| format!("cannot write {}: {e}", p.display()))?;
    }
    Ok(out)
}
