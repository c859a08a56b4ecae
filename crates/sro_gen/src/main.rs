//! sro-gen: writes the SRO core's views (SPICE, CDL, GDS, LEF) from one circuit description.
//!
//!   sro-gen --out DIR [--fault NAME] [--param name=value ...]
//!
//! Faults are planted through the generator, never by editing files: see FAULTS. Every view is
//! built in memory and written as one set (views::write_set): a failed run writes nothing.

mod cells;
mod circuit;
mod spiral_cli;
mod views;

use cells::core::{self, CoreParams, LayoutFaults, View};
use cells::pair::TrackSpace;
use circuit::DeviceKind;
use sg13g2_tech::Tech;
use std::path::PathBuf;
use std::process::ExitCode;

/// Planted faults: name, what it changes, and which check must catch it.
const FAULTS: [(&str, &str); 10] = [
    ("pair-half-width", "cross-coupled pair drawn and netlisted at half width (gain row must fail)"),
    ("tank-short", "Metal3 bar shorting outp to outn in the layout (LVS must fail)"),
    ("spacing-cut", "Metal2 tracks above and below the row one grid step under the kit's minimum Metal2 space Mn_b (DRC M2.b must fail)"),
    ("spacing-min", "not a fault: the same Metal2 tracks at exactly the kit's minimum space Mn_b (DRC must pass)"),
    ("no-guard-ring", "guard ring left out of the layout (DRC LU.b must fail)"),
    ("net-open", "gap in the outp Metal3 vertical in the layout (LVS must fail)"),
    ("tail-mis-sized", "tail drawn at twice the netlist width (LVS must fail)"),
    ("width-step", "input device in_p (one finger) drawn one grid step wider than the netlist says (LVS must fail)"),
    ("pin-wrong-net", "the q pin's net-name text put on the rfp pin's Metal3, shapes unchanged (LVS must fail)"),
    ("trim-half-width", "trim bank's largest switch sw4 drawn at half the netlist width (LVS must fail)"),
];

struct Args {
    out: PathBuf,
    fault: Option<String>,
    /// Size overrides, `name=value` in nm (or a count), each checked against its range in
    /// core::PARAMS: for sizing studies, never for sign-off.
    params: Vec<(String, i64)>,
}

fn usage() -> String {
    let mut s = String::from("usage: sro-gen --out DIR [--fault NAME] [--list-faults] [--param name=value ...]\n");
    s += "  --param name=value  change a size (integer, nm or a count); each parameter has a stated range,\n";
    s += "                      checked before anything is drawn (the kit's minimum sizes and grid are\n";
    s += "                      checked by the drawers, also before any view is written):\n";
    s += &core::params_help();
    s += "  --fault NAME        plant a fault (a failed run writes no view):\n";
    for (n, d) in FAULTS {
        s += &format!("    {n:16} {d}\n");
    }
    s
}

fn parse_args() -> Result<Args, String> {
    let mut out = None;
    let mut fault = None;
    let mut params = Vec::new();
    let mut it = std::env::args().skip(1);
    while let Some(a) = it.next() {
        match a.as_str() {
            "--out" => out = Some(PathBuf::from(it.next().ok_or("--out needs a folder")?)),
            "--fault" => {
                let f = it.next().ok_or("--fault needs a name")?;
                if !FAULTS.iter().any(|(n, _)| *n == f) {
                    let names: Vec<_> = FAULTS.iter().map(|(n, _)| *n).collect();
                    return Err(format!("unknown fault '{f}'; known: {}", names.join(", ")));
                }
                fault = Some(f);
            }
            "--param" => {
                let kv = it.next().ok_or("--param needs name=value")?;
                params.push(core::parse_param(&kv)?);
            }
            "--list-faults" => {
                for (n, d) in FAULTS {
                    println!("{n}\t{d}");
                }
                std::process::exit(0);
            }
            "-h" | "--help" => {
                print!("{}", usage());
                std::process::exit(0);
            }
            other => return Err(format!("unknown argument '{other}' (try --help)")),
        }
    }
    Ok(Args { out: out.ok_or("missing --out DIR")?, fault, params })
}

/// Plant a fault of FAULTS: in the sizes (netlist and layout) or in the layout alone.
fn apply_fault(name: &str, grid: i64, params: &mut CoreParams, faults: &mut LayoutFaults) -> Result<(), String> {
    match name {
        "pair-half-width" => params.pair.w /= 2,
        "tank-short" => faults.pair.tank_short = true,
        "spacing-cut" => faults.pair.track_space = TrackSpace::OneStepUnderMinimum,
        "spacing-min" => faults.pair.track_space = TrackSpace::Minimum,
        "no-guard-ring" => faults.pair.no_guard_ring = true,
        "net-open" => faults.pair.open_outp = true,
        "tail-mis-sized" => faults.drawn_w.push(("tail", 2 * params.tail.w)),
        // A one-finger device, so that its total width moves by exactly one grid step.
        "width-step" => faults.drawn_w.push(("in_p", params.input.w + params.input.ng as i64 * grid)),
        "pin-wrong-net" => faults.label_on = Some(("q", "rfp")),
        "trim-half-width" => {
            let k = core::TRIM_BITS - 1;
            faults.drawn_w.push(("sw4", params.trim.switch(k).w / 2));
        }
        other => return Err(format!("fault '{other}' is not planted by this generator")),
    }
    Ok(())
}

/// The net that stands for the substrate: the NMOS bulk (p-substrate) net.
fn substrate_net(c: &circuit::Circuit) -> Result<&str, String> {
    c.devices
        .iter()
        .find(|d| matches!(d.kind, DeviceKind::Nmos(_)))
        .map(|d| d.nets[3].as_str())
        .ok_or_else(|| "no NMOS: cannot tell the substrate net".to_string())
}

fn run(args: &Args) -> Result<(), String> {
    // Sizes first: a bad size is refused before the kit is read or anything is drawn.
    let mut params = CoreParams::default();
    for (k, v) in &args.params {
        params.set(k, *v)?;
    }
    let tech = Tech::from_env().map_err(|e| e.to_string())?;
    let mut faults = LayoutFaults::default();
    if let Some(f) = args.fault.as_deref() {
        apply_fault(f, tech.rules.grid, &mut params, &mut faults)?;
    }
    let circuit = core::circuit(&params, &tech.cmim);
    let lay = core::layout(&tech, &circuit, &faults, View::Full)?;
    let pex_in = core::layout(&tech, &circuit, &faults, View::WithoutSpirals)?;
    let bbox = lay.layout.bbox().ok_or("empty layout")?;

    let header = format!(
        "{} - generated by sro-gen {} from one circuit description; do not edit.\nkit: {}\nfault: {}",
        core::CELL,
        env!("CARGO_PKG_VERSION"),
        tech.kit.root.display(),
        args.fault.as_deref().unwrap_or("none"),
    );
    let pex_note = "extraction input: the layout and circuit without the spirals (kpex 0.6.12 cannot model\n\
                    IND.pin in RC mode); sro_spirals.spice puts our lumped spiral models back on the port nets.";
    // Build every view in memory first, then write them as one set: an error leaves no view.
    // The parasitics of the drawn wiring, from the layout the extraction reads.
    let est = views::estimate::estimate(&tech, &pex_in.layout, &pex_in.marks, substrate_net(&circuit)?)?;
    let spirals = views::spice::spirals(&tech, &circuit, &lay.spirals)?;
    let spice = views::spice::netlist(&tech, &circuit, &spirals, &header, &est)?;
    let cdl = views::cdl::netlist(&circuit, &header);
    let lef = views::lef::text(&tech, core::CELL, &lay.layout, &lay.pins)?;
    let gds = views::gds::to_bytes(core::CELL, &lay.layout)?;
    let pex_cdl = views::cdl::netlist(&circuit.without_spirals(), &format!("{header}\n{pex_note}"));
    let splice = views::spice::spiral_splice(&spirals, &format!("{header}\n{pex_note}"));
    let pex_gds = views::gds::to_bytes(core::CELL, &pex_in.layout)?;

    let dir = &args.out;
    let mut report = format!("sro-gen: {} -> {}\n", core::CELL, dir.display());
    report += &format!("  fault: {}\n", args.fault.as_deref().unwrap_or("none"));
    for d in &circuit.devices {
        let size = match &d.kind {
            DeviceKind::Nmos(m) => format!("sg13_lv_nmos W={:.2} um L={:.2} um ng={}", m.w as f64 / 1e3, m.l as f64 / 1e3, m.ng),
            DeviceKind::Cmim { w, l } => format!("cap_cmim {:.2} x {:.2} um", *w as f64 / 1e3, *l as f64 / 1e3),
            DeviceKind::Spiral(p) => format!("spiral {} (model: {})", p.cdl_params(), views::spice::spirals_name(&circuit)),
        };
        report += &format!("  {:8} {:28} {}\n", d.name, d.nets.join(" "), size);
    }
    let totals: Vec<String> = est.drawn.keys().map(|n| format!("{n} {:.2}", est.total(n) * 1e15)).collect();
    report += &format!("  routing C estimate (fF, each net to all others): {}\n", totals.join(", "));
    report += &format!(
        "  area: {:.1} x {:.1} um = {:.4} mm2 (bounding box)\n",
        bbox.w() as f64 / 1e3,
        bbox.h() as f64 / 1e3,
        bbox.area_um2() / 1e6
    );

    views::write_set(
        dir,
        &[
            ("sro.spice", spice.as_bytes()),
            ("sro.cdl", cdl.as_bytes()),
            ("sro.lef", lef.as_bytes()),
            ("sro.gds", &gds),
            ("sro_pex_in.cdl", pex_cdl.as_bytes()),
            ("sro_spirals.spice", splice.as_bytes()),
            ("sro_pex_in.gds", &pex_gds),
        ],
    )?;
    print!("{report}");
    Ok(())
}

fn spiral_main(args: &[String]) -> ExitCode {
    let a = match spiral_cli::parse(args) {
        Ok(a) => a,
        Err(e) => {
            eprintln!("sro-gen spiral: {e}\n{}", spiral_cli::usage());
            return ExitCode::from(2);
        }
    };
    match spiral_cli::run(&a) {
        Ok(text) => {
            print!("{text}");
            ExitCode::SUCCESS
        }
        Err(e) if e.starts_with("nokit") => {
            eprintln!("{e}");
            ExitCode::from(3)
        }
        Err(e) => {
            eprintln!("sro-gen spiral: {e}");
            ExitCode::from(1)
        }
    }
}

fn main() -> ExitCode {
    let argv: Vec<String> = std::env::args().skip(1).collect();
    if argv.first().map(|s| s.as_str()) == Some("spiral") {
        return spiral_main(&argv[1..]);
    }
    let args = match parse_args() {
        Ok(a) => a,
        Err(e) => {
            eprintln!("sro-gen: {e}");
            return ExitCode::from(2);
        }
    };
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) if e.starts_with("nokit") => {
            eprintln!("{e}");
            ExitCode::from(3)
        }
        Err(e) => {
            eprintln!("sro-gen: {e}");
            ExitCode::from(1)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn gds_bytes(tech: &Tech) -> Vec<u8> {
        let c = core::circuit(&CoreParams::default(), &tech.cmim);
        let lay = core::layout(tech, &c, &LayoutFaults::default(), View::Full).unwrap();
        let lib = views::gds::to_library(core::CELL, &lay.layout).unwrap();
        let mut bytes = Vec::new();
        lib.write(&mut bytes).unwrap();
        bytes
    }

    #[test]
    fn gds_is_byte_identical_on_a_rerun() {
        let tech = Tech::from_env().expect("nokit: set PDK_ROOT");
        assert_eq!(gds_bytes(&tech), gds_bytes(&tech));
    }

    #[test]
    fn netlists_carry_every_device_once() {
        let tech = Tech::from_env().expect("nokit: set PDK_ROOT");
        let c = core::circuit(&CoreParams::default(), &tech.cmim);
        let lay = core::layout(&tech, &c, &LayoutFaults::default(), View::Full).unwrap();
        let sp = views::spice::spirals(&tech, &c, &lay.spirals).unwrap();
        let spice = views::spice::netlist(&tech, &c, &sp, "t", &views::estimate::Parasitics::none()).unwrap();
        let cdl = views::cdl::netlist(&c, "t");
        for d in &c.devices {
            let (x, letter) = match d.kind {
                DeviceKind::Nmos(_) => ("XM", "MM"),
                DeviceKind::Cmim { .. } => ("XC", "CC"),
                // The spirals of a cell are one coupled model instance (their mutual inductance).
                DeviceKind::Spiral(_) => ("XLind_p_ind_n", "LL"),
            };
            let card = if letter == "LL" { x.to_string() } else { format!("{x}{}", d.name) };
            match d.kind {
                // One card per finger (views::fingers): XM<name>_f0.. or, with one finger, XM<name>.
                DeviceKind::Nmos(p) if p.ng > 1 => {
                    assert_eq!(spice.matches(&format!("\n{card}_f")).count(), p.ng as usize, "{}", d.name);
                    assert_eq!(spice.matches(&format!("\n{card} ")).count(), 0, "{}", d.name);
                }
                _ => assert_eq!(spice.matches(&format!("\n{card} ")).count(), 1, "{}", d.name),
            }
            assert_eq!(cdl.matches(&format!("\n{letter}{} ", d.name)).count(), 1, "{}", d.name);
        }
        assert!(spice.contains("\nXLind_p_ind_n VDD outp outn VDD VSS spirals_sro_core\n"), "{spice}");
        assert!(spice.contains("\nKind_pind_n_11 Lind_p0_1 Lind_n0_1 "), "mutual inductance missing");
        assert!(!cdl.contains("\nX"), "LVS netlist must use M/C/L letters");
    }

    #[test]
    fn every_fault_is_planted_and_changes_something() {
        let tech = Tech::from_env().expect("nokit: set PDK_ROOT");
        let p0 = CoreParams::default();
        let c0 = core::circuit(&p0, &tech.cmim);
        let g0 = gds_bytes(&tech);
        for (name, _) in FAULTS {
            let (mut p, mut f) = (p0.clone(), LayoutFaults::default());
            apply_fault(name, tech.rules.grid, &mut p, &mut f).unwrap();
            let c = core::circuit(&p, &tech.cmim);
            let lay = core::layout(&tech, &c, &f, View::Full).unwrap_or_else(|e| panic!("{name}: {e}"));
            core::layout(&tech, &c, &f, View::WithoutSpirals).unwrap_or_else(|e| panic!("{name}: {e}"));
            let lib = views::gds::to_library(core::CELL, &lay.layout).unwrap();
            let mut g = Vec::new();
            lib.write(&mut g).unwrap();
            assert_ne!(g, g0, "{name}: layout unchanged");
            // Only pair-half-width changes the netlist; every other fault is in the layout alone.
            assert_eq!(c == c0, name != "pair-half-width", "{name}");
        }
        assert!(apply_fault("no-such", 5, &mut p0.clone(), &mut LayoutFaults::default()).is_err());
    }

    #[test]
    fn unknown_parameter_is_refused() {
        let mut p = CoreParams::default();
        assert!(p.set("pair_w", 0).is_err());
        assert!(p.set("no_such", 5).is_err());
        assert!(p.set("pair_w", 20000).is_ok());
    }
}
