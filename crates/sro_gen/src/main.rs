//! sro-gen: writes a block's views (SPICE, CDL, GDS, LEF) from one circuit description and the
//! block's declaration (blocks/<name>/block.toml, read by block::Block).
//!
//!   sro-gen --block NAME --out DIR [--fault NAME] [--param name=value ...]
//!   sro-gen --block NAME --list-faults
//!   sro-gen spiral ...            (one drawn spiral's L, R and Q: spiral_cli)
//!
//! The declaration gives the top cell, the ports in the subckt's order with their LEF direction
//! and use, and the code bus; a block that is not built, or whose top cell has no cell function
//! here (CELLS), is refused. The views are named after the top cell: <top>.spice, <top>.cdl,
//! <top>.lef, <top>.gds, <top>_pex_in.cdl, <top>_spirals.spice and <top>_pex_in.gds.
//!
//! Faults are planted through the generator, never by editing files: see FAULTS. Every view is
//! built in memory and written as one set (views::write_set): a failed run writes nothing.

mod block;
mod cells;
mod circuit;
#[cfg(test)]
mod hier_case;
mod spiral_cli;
mod views;

use block::{Block, Status};
use cells::core::{self, CoreParams, LayoutFaults, View};
use cells::primitives;
use cells::pair::TrackSpace;
use circuit::DeviceKind;
use sg13g2_tech::Tech;
use std::path::PathBuf;
use std::process::ExitCode;

/// Planted faults of the top cell sro_core: name and what it changes. The flow's table of them,
/// with the check that must catch each, is blocks/sro_core/faults.tsv (the wording here is its
/// `change` column); the generator does not read it.
const FAULTS: [(&str, &str); 10] = [
    ("pair-half-width", "cross-coupled pair drawn and netlisted at half width"),
    ("tank-short", "Metal3 bar shorting outp to outn in the layout"),
    ("spacing-cut", "Metal2 tracks above and below the row one grid step (5 nm) under the kit's minimum Metal2 space Mn_b"),
    ("spacing-min", "not a fault: the same Metal2 tracks at exactly the kit's minimum space Mn_b"),
    ("no-guard-ring", "guard ring left out of the layout (the kit's latch-up rule)"),
    ("net-open", "gap in the outp Metal3 vertical in the layout"),
    ("tail-mis-sized", "tail drawn at twice the netlist width"),
    ("width-step", "input device in_p (one finger) drawn one grid step wider than the netlist says"),
    ("pin-wrong-net", "the q pin's net-name text put on the rfp pin's Metal3, shapes unchanged"),
    ("trim-half-width", "trim bank's largest switch sw4 drawn at half the netlist width"),
];

/// The views of one run, `(file name, bytes)`, and the report printed once they are written.
struct Built {
    views: Vec<(String, Vec<u8>)>,
    report: String,
}

/// A cell function: builds every view of a block whose top cell it draws.
type CellFn = fn(&Block, &Args) -> Result<Built, String>;

/// A fault list: (name, what it changes), in the block's faults.tsv words.
type FaultList = &'static [(&'static str, &'static str)];

/// The top cells this generator draws, each with its cell function and the faults it plants.
const CELLS: [(&str, CellFn, FaultList); 2] =
    [(core::CELL, sro_core, &FAULTS), (primitives::CELL, primitives_block, &primitives::FAULTS)];

struct Args {
    /// `--block NAME`: see block::resolve.
    block: String,
    out: Option<PathBuf>,
    fault: Option<String>,
    list_faults: bool,
    /// Size overrides, `name=value` in nm (or a count), each checked against its range in
    /// core::PARAMS: for sizing studies, never for sign-off.
    params: Vec<(String, i64)>,
}

fn usage() -> String {
    let mut s = String::from("usage: sro-gen --block NAME --out DIR [--fault NAME] [--param name=value ...]\n");
    s += "       sro-gen --block NAME --list-faults\n";
    s += "       sro-gen spiral ...  (one spiral's L, R and Q: sro-gen spiral --help)\n";
    s += "  --block NAME        the block to build, as declared in blocks/NAME/block.toml under the current\n";
    s += "                      folder, else under the repository this sro-gen was built in (the folder\n";
    s += "                      above its target/); a NAME with a '/' is the block's folder. A block that is\n";
    s += "                      not built is refused. The views are named after its top cell: <top>.spice,\n";
    s += "                      <top>.cdl, <top>.lef, <top>.gds, <top>_pex_in.cdl, <top>_spirals.spice,\n";
    s += "                      <top>_pex_in.gds.\n";
    s += "  --list-faults       print the names of the faults the block's top cell can plant, one a line\n";
    s += "  --param name=value  change a size (integer, nm or a count); each parameter has a stated range,\n";
    s += "                      checked before anything is drawn (the kit's minimum sizes and grid are\n";
    s += "                      checked by the drawers, also before any view is written):\n";
    s += &core::params_help();
    for (cell, _, faults) in CELLS {
        s += &format!("  --fault NAME        plant a fault of {cell} (a failed run writes no view):\n");
        for (n, d) in faults {
            s += &format!("    {n:18} {d}\n");
        }
    }
    s
}

fn parse_args(argv: &[String]) -> Result<Args, String> {
    let mut block = None;
    let mut out = None;
    let mut fault = None;
    let mut list_faults = false;
    let mut params = Vec::new();
    let mut it = argv.iter();
    while let Some(a) = it.next() {
        match a.as_str() {
            "--block" => block = Some(it.next().ok_or("--block needs a name")?.clone()),
            "--out" => out = Some(PathBuf::from(it.next().ok_or("--out needs a folder")?)),
            // Checked against the block's cell's faults once the block is known (check_fault).
            "--fault" => fault = Some(it.next().ok_or("--fault needs a name")?.clone()),
            "--param" => {
                let kv = it.next().ok_or("--param needs name=value")?;
                params.push(core::parse_param(kv)?);
            }
            "--list-faults" => list_faults = true,
            "-h" | "--help" => {
                print!("{}", usage());
                std::process::exit(0);
            }
            other => return Err(format!("unknown argument '{other}' (try --help)")),
        }
    }
    let block = block.ok_or("missing --block NAME")?;
    if out.is_none() && !list_faults {
        return Err("missing --out DIR".into());
    }
    Ok(Args { block, out, fault, list_faults, params })
}

/// The cell function of a block and the faults it plants, or why the block is not built.
fn cell_function(b: &Block) -> Result<(CellFn, FaultList), String> {
    if b.status != Status::Built {
        return Err(format!("its declaration ({}) says status \"not built\"", b.path.display()));
    }
    let known: Vec<&str> = CELLS.iter().map(|(n, _, _)| *n).collect();
    CELLS.iter().find(|(n, _, _)| *n == b.top).map(|(_, f, l)| (*f, *l)).ok_or_else(|| {
        format!("the generator has no cell function for its top cell {} (it draws: {})", b.top, known.join(", "))
    })
}

/// A fault named on the command line must be one the block's cell plants.
fn check_fault(fault: Option<&str>, faults: FaultList, top: &str) -> Result<(), String> {
    match fault {
        Some(f) if !faults.iter().any(|(n, _)| *n == f) => {
            let names: Vec<_> = faults.iter().map(|(n, _)| *n).collect();
            Err(format!("unknown fault '{f}' of {top}; known: {}", names.join(", ")))
        }
        _ => Ok(()),
    }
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

/// The file names of a top cell's views, in the order they are written.
fn view_names(top: &str) -> [String; 7] {
    [
        format!("{top}.spice"),
        format!("{top}.cdl"),
        format!("{top}.lef"),
        format!("{top}.gds"),
        format!("{top}_pex_in.cdl"),
        format!("{top}_spirals.spice"),
        format!("{top}_pex_in.gds"),
    ]
}

/// The first lines of every netlist a run writes: the cell, the generator, the kit, the fault.
fn view_header(top: &str, tech: &Tech, args: &Args) -> String {
    format!(
        "{} - generated by sro-gen {} from one circuit description; do not edit.\nkit: {}\nfault: {}",
        top,
        env!("CARGO_PKG_VERSION"),
        tech.kit.root.display(),
        args.fault.as_deref().unwrap_or("none"),
    )
}

/// The cell function of sro_core: checks the declaration against the circuit and the layout,
/// then builds every view in memory.
fn sro_core(b: &Block, args: &Args) -> Result<Built, String> {
    // The declaration first: a block that does not fit the cell is refused before anything else.
    if b.top != core::CELL {
        return Err(format!("{}: top cell {} is not {}", b.path.display(), b.top, core::CELL));
    }
    b.check_code(core::TRIM_BITS)?;
    // Sizes next: a bad size is refused before the kit is read or anything is drawn.
    let mut params = CoreParams::default();
    for (k, v) in &args.params {
        params.set(k, *v)?;
    }
    let tech = Tech::from_env().map_err(|e| e.to_string())?;
    let mut faults = LayoutFaults::default();
    if let Some(f) = args.fault.as_deref() {
        apply_fault(f, tech.rules.grid, &mut params, &mut faults)?;
    }
    let circuit = core::circuit(&params, &tech.cmim, &b.port_names());
    b.check_circuit(&circuit)?;
    let lay = core::layout(&tech, &circuit, &faults, View::Full)?;
    let pex_in = core::layout(&tech, &circuit, &faults, View::WithoutSpirals)?;
    b.check_pins(&lay.pins, "full view")?;
    b.check_pins(&pex_in.pins, "view without the spirals")?;
    let bbox = lay.layout.bbox().ok_or("empty layout")?;
    let top = b.top.as_str();

    let header = view_header(top, &tech, args);
    let pex_note = format!(
        "extraction input: the layout and circuit without the spirals (kpex 0.6.12 cannot model\n\
         IND.pin in RC mode); {top}_spirals.spice puts our lumped spiral models back on the port nets."
    );
    // Build every view in memory first, then write them as one set: an error leaves no view.
    // The parasitics of the drawn wiring, from the layout the extraction reads.
    let est = views::estimate::estimate(&tech, &pex_in.layout, &pex_in.marks, substrate_net(&circuit)?)?;
    let spirals = views::spice::spirals(&tech, &circuit, &lay.spirals)?;
    let spice = views::spice::netlist(&tech, &circuit, &spirals, &header, &est)?;
    let cdl = views::cdl::netlist(&circuit, &header)?;
    let lef = views::lef::text(&tech, top, &lay.layout, &lay.pins, &b.ports)?;
    let gds = views::gds::to_bytes(top, &lay.layout)?;
    let pex_cdl = views::cdl::netlist(&circuit.without_spirals(), &format!("{header}\n{pex_note}"))?;
    let splice = views::spice::spiral_splice(&spirals, &format!("{header}\n{pex_note}"));
    let pex_gds = views::gds::to_bytes(top, &pex_in.layout)?;

    let dir = args.out.as_ref().ok_or("missing --out DIR")?;
    let mut report = format!("sro-gen: {top} -> {}\n", dir.display());
    report += &format!("  block: {} ({})\n", b.name, b.path.display());
    report += &format!("  fault: {}\n", args.fault.as_deref().unwrap_or("none"));
    for d in &circuit.devices {
        let size = match &d.kind {
            DeviceKind::Spiral(p) => format!("spiral {} (model: {})", p.cdl_params(), views::spice::spirals_name(&circuit)),
            _ => device_size(d),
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
    let bytes = [spice.into_bytes(), cdl.into_bytes(), lef.into_bytes(), gds, pex_cdl.into_bytes(), splice.into_bytes(), pex_gds];
    let views = view_names(top).into_iter().zip(bytes).collect();
    Ok(Built { views, report })
}

/// Plant a fault of primitives::FAULTS.
fn primitives_fault(name: &str, grid: i64, f: &mut primitives::Faults) -> Result<(), String> {
    match name {
        "rppd-contact-moved" => f.rppd_contact_shift = Some(grid),
        "rppd-contact-exact" => f.rppd_contact_shift = Some(0),
        "pmos-nwell-cut" => f.pmos_nwell_short = Some(grid),
        "pmos-nwell-min" => f.pmos_nwell_short = Some(0),
        "ntap-removed" => f.ntap_removed = true,
        "ntap-short" => f.ntap_short = true,
        "rppd-double-length" => f.rppd_double_drawn = true,
        "rppd-double-both" => (f.rppd_double_drawn, f.rppd_double_netlist) = (true, true),
        "pmos-half-width" => f.pmos_half_drawn = true,
        "pmos-half-both" => (f.pmos_half_drawn, f.pmos_half_netlist) = (true, true),
        other => return Err(format!("fault '{other}' is not planted by this generator")),
    }
    Ok(())
}

/// A device's kind and size, as the report prints it.
fn device_size(d: &circuit::Device) -> String {
    let um = |v: i64| v as f64 / 1e3;
    match &d.kind {
        DeviceKind::Nmos(m) => format!("sg13_lv_nmos W={:.2} um L={:.2} um ng={}", um(m.w), um(m.l), m.ng),
        DeviceKind::Pmos(m) => format!("sg13_lv_pmos W={:.2} um L={:.2} um ng={}", um(m.w), um(m.l), m.ng),
        DeviceKind::Rppd(r) => format!("rppd w={:.2} um l={:.2} um", um(r.w), um(r.l)),
        DeviceKind::Cmim { w, l } => format!("cap_cmim {:.2} x {:.2} um", um(*w), um(*l)),
        DeviceKind::Spiral(p) => format!("spiral {}", p.cdl_params()),
    }
}

/// The cell function of primitives: every drawer at its smallest, a typical and its largest size
/// (the sizes are the drawers' ranges, so there is no --param), hierarchical views.
fn primitives_block(b: &Block, args: &Args) -> Result<Built, String> {
    if b.top != primitives::CELL {
        return Err(format!("{}: top cell {} is not {}", b.path.display(), b.top, primitives::CELL));
    }
    if !args.params.is_empty() {
        return Err("--param: primitives draws each drawer at the ends of its stated range and a typical size; it has no size parameters".into());
    }
    let tech = Tech::from_env().map_err(|e| e.to_string())?;
    let mut faults = primitives::Faults::default();
    if let Some(f) = args.fault.as_deref() {
        primitives_fault(f, tech.rules.grid, &mut faults)?;
    }
    let sizes = primitives::Sizes::new(&tech);
    let built = primitives::build(&tech, &sizes, &b.port_names(), &faults)?;
    b.check_circuit_but(&built.circuit, &built.bare)?;
    b.check_pins(&built.pins, "layout")?;
    let top = b.top.as_str();
    let header = view_header(top, &tech, args);
    let pex_note = "extraction input: the layout and circuit as drawn (no spirals); signoff/pex.py flattens the\n\
                    hierarchical GDS into one cell for klayout-pex.";
    let spice = views::spice::netlist(&tech, &built.circuit, &views::spice::SpiralText::default(), &header, &views::estimate::Parasitics::none())?;
    let cdl = views::cdl::netlist(&built.circuit, &header)?;
    let flat = built.cell.flatten();
    let lef = views::lef::text(&tech, top, &flat, &built.pins, &b.ports)?;
    let gds = views::gds::cell_bytes(&built.cell)?;
    let pex_cdl = views::cdl::netlist(&built.circuit, &format!("{header}\n{pex_note}"))?;
    let splice = views::comment(&format!("{header}\n{pex_note}\nno spiral in this block: nothing to splice"));
    let bbox = flat.bbox().ok_or("empty layout")?;

    let dir = args.out.as_ref().ok_or("missing --out DIR")?;
    let mut report = format!("sro-gen: {top} -> {}\n", dir.display());
    report += &format!("  block: {} ({})\n", b.name, b.path.display());
    report += &format!("  fault: {}\n", args.fault.as_deref().unwrap_or("none"));
    let cells = built.cell.cells()?;
    report += &format!("  cells: {}\n", cells.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", "));
    for d in &built.circuit.flattened()?.devices {
        report += &format!("  {:14} {:48} {}\n", d.name, d.nets.join(" "), device_size(d));
    }
    report += &format!(
        "  area: {:.1} x {:.1} um = {:.4} mm2 (bounding box)\n",
        bbox.w() as f64 / 1e3,
        bbox.h() as f64 / 1e3,
        bbox.area_um2() / 1e6
    );
    let bytes = [spice.into_bytes(), cdl.into_bytes(), lef.into_bytes(), gds.clone(), pex_cdl.into_bytes(), splice.into_bytes(), gds];
    let views = view_names(top).into_iter().zip(bytes).collect();
    Ok(Built { views, report })
}

fn run(cell: CellFn, b: &Block, args: &Args) -> Result<(), String> {
    let built = cell(b, args)?;
    let dir = args.out.as_ref().ok_or("missing --out DIR")?;
    let views: Vec<(&str, &[u8])> = built.views.iter().map(|(n, v)| (n.as_str(), v.as_slice())).collect();
    views::write_set(dir, &views)?;
    print!("{}", built.report);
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
    let args = match parse_args(&argv) {
        Ok(a) => a,
        Err(e) => {
            eprintln!("sro-gen: {e}");
            return ExitCode::from(2);
        }
    };
    let cwd = std::env::current_dir().unwrap_or_default();
    let exe = std::env::current_exe().ok();
    let decl = match block::resolve(&args.block, &cwd, exe.as_deref()) {
        Ok(d) => d,
        Err(e) => {
            eprintln!("sro-gen: {e}");
            return ExitCode::from(2);
        }
    };
    let b = match Block::load(&decl) {
        Ok(b) => b,
        Err(e) => {
            eprintln!("sro-gen: {e}");
            return ExitCode::from(1);
        }
    };
    let (cell, faults) = match cell_function(&b) {
        Ok(f) => f,
        Err(e) => {
            eprintln!("sro-gen: block {} is not built: {e}", b.name);
            return ExitCode::from(1);
        }
    };
    if args.list_faults {
        for (n, _) in faults {
            println!("{n}");
        }
        return ExitCode::SUCCESS;
    }
    if let Err(e) = check_fault(args.fault.as_deref(), faults, &b.top) {
        eprintln!("sro-gen: {e}");
        return ExitCode::from(2);
    }
    match run(cell, &b, &args) {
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

    fn ports() -> Vec<String> {
        block::sro_core().port_names()
    }

    fn gds_bytes(tech: &Tech) -> Vec<u8> {
        let c = core::circuit(&CoreParams::default(), &tech.cmim, &ports());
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
        let c = core::circuit(&CoreParams::default(), &tech.cmim, &ports());
        let lay = core::layout(&tech, &c, &LayoutFaults::default(), View::Full).unwrap();
        let sp = views::spice::spirals(&tech, &c, &lay.spirals).unwrap();
        let spice = views::spice::netlist(&tech, &c, &sp, "t", &views::estimate::Parasitics::none()).unwrap();
        let cdl = views::cdl::netlist(&c, "t").unwrap();
        for d in &c.devices {
            let (x, letter) = match d.kind {
                DeviceKind::Nmos(_) => ("XM", "MM"),
                DeviceKind::Cmim { .. } => ("XC", "CC"),
                // The spirals of a cell are one coupled model instance (their mutual inductance).
                DeviceKind::Spiral(_) => ("XLind_p_ind_n", "LL"),
                DeviceKind::Pmos(_) | DeviceKind::Rppd(_) => panic!("{}: the SRO core has no PMOS or rppd", d.name),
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
        let c0 = core::circuit(&p0, &tech.cmim, &ports());
        let g0 = gds_bytes(&tech);
        for (name, _) in FAULTS {
            let (mut p, mut f) = (p0.clone(), LayoutFaults::default());
            apply_fault(name, tech.rules.grid, &mut p, &mut f).unwrap();
            let c = core::circuit(&p, &tech.cmim, &ports());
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

    /// A block's faults.tsv: (case, change) of every case but `none`, sorted.
    fn faults_tsv(block: &str) -> Vec<(String, String)> {
        let path = format!("{}/../../blocks/{block}/faults.tsv", env!("CARGO_MANIFEST_DIR"));
        let mut rows: Vec<(String, String)> = std::fs::read_to_string(path)
            .unwrap()
            .lines()
            .filter(|l| !l.starts_with('#') && !l.starts_with("case\t"))
            .map(|l| {
                let f: Vec<&str> = l.split('\t').collect();
                (f[0].to_string(), f[5].to_string())
            })
            .filter(|(c, _)| c != "none")
            .collect();
        rows.sort();
        rows
    }

    fn sorted_faults(list: FaultList) -> Vec<(String, String)> {
        let mut v: Vec<(String, String)> = list.iter().map(|(n, d)| (n.to_string(), d.to_string())).collect();
        v.sort();
        v
    }

    #[test]
    fn the_fault_names_and_words_are_the_flows() {
        // blocks/sro_core/faults.tsv: every case but `none` is a fault of FAULTS, in the same words.
        assert_eq!(sorted_faults(&FAULTS), faults_tsv("sro_core"));
    }

    #[test]
    fn a_block_not_built_or_of_another_top_cell_has_no_cell_function() {
        let b = block::sro_core();
        assert!(cell_function(&b).is_ok());
        let e = cell_function(&Block { status: Status::NotBuilt, ..b.clone() }).err().unwrap();
        assert!(e.contains("status \"not built\""), "{e}");
        let e = cell_function(&Block { top: "lna_core".into(), ..b }).err().unwrap();
        assert!(e.contains("no cell function for its top cell lna_core") && e.contains("sro_core"), "{e}");
    }

    #[test]
    fn the_views_are_named_after_the_top_cell() {
        assert_eq!(
            view_names("sro_core"),
            ["sro_core.spice", "sro_core.cdl", "sro_core.lef", "sro_core.gds", "sro_core_pex_in.cdl", "sro_core_spirals.spice", "sro_core_pex_in.gds"]
        );
    }

    #[test]
    fn the_declared_ports_are_the_circuits_and_the_layouts() {
        let tech = Tech::from_env().expect("nokit: set PDK_ROOT");
        let b = block::sro_core();
        let c = core::circuit(&CoreParams::default(), &tech.cmim, &b.port_names());
        b.check_circuit(&c).unwrap();
        b.check_code(core::TRIM_BITS).unwrap();
        let lay = core::layout(&tech, &c, &LayoutFaults::default(), View::Full).unwrap();
        b.check_pins(&lay.pins, "full").unwrap();
        // A port that is not a net; an internal net declared as a port has no pin.
        let mut extra = b.clone();
        extra.ports.push(block::Port { name: "vbias".into(), ..b.ports[6].clone() });
        let e = extra.check_circuit(&core::circuit(&CoreParams::default(), &tech.cmim, &extra.port_names())).unwrap_err();
        assert!(e.contains("port vbias is not a net"), "{e}");
        let mut tail = b.clone();
        tail.ports.push(block::Port { name: "tail".into(), ..b.ports[6].clone() });
        tail.check_circuit(&core::circuit(&CoreParams::default(), &tech.cmim, &tail.port_names())).unwrap();
        let e = tail.check_pins(&lay.pins, "full").unwrap_err();
        assert!(e.contains("port tail has no pin"), "{e}");
        // A pin that is not declared; a missing code bit; another width of the bus.
        let mut no_q = b.clone();
        no_q.ports.retain(|p| p.name != "q");
        let e = no_q.check_pins(&lay.pins, "full").unwrap_err();
        assert!(e.contains("pin q that is not a declared port"), "{e}");
        let mut no_bit = b.clone();
        no_bit.ports.retain(|p| p.name != "trim4");
        assert!(no_bit.check_code(core::TRIM_BITS).unwrap_err().contains("trim4"));
        assert!(b.check_code(4).unwrap_err().contains("bits = 5"));
        // A pin drawn twice.
        let mut twice = lay.pins.clone();
        twice.push(lay.pins[0].clone());
        assert!(b.check_pins(&twice, "full").unwrap_err().contains("2 pins"));
    }

    /// The primitives block: its faults are the flow's, each plants something (a twin redraws the
    /// same geometry, its fault moves it), and only the *-both twins change the netlist.
    #[test]
    fn primitives_faults_are_the_flows_and_each_is_planted() {
        assert_eq!(sorted_faults(&primitives::FAULTS), faults_tsv("primitives"));

        let tech = Tech::from_env().expect("nokit: set PDK_ROOT");
        let b = Block::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../blocks/primitives/block.toml"))).unwrap();
        assert!(cell_function(&b).is_ok());
        let sizes = primitives::Sizes::new(&tech);
        let build = |f: &primitives::Faults| primitives::build(&tech, &sizes, &b.port_names(), f).unwrap();
        let geometry = |c: &sg13g2_tech::Cell| {
            let mut v: Vec<String> = c.flatten().shapes.iter().map(|s| format!("{:?}", s)).collect();
            v.sort();
            v
        };
        let base = build(&primitives::Faults::default());
        let g0 = geometry(&base.cell);
        for (name, _) in primitives::FAULTS {
            let mut f = primitives::Faults::default();
            primitives_fault(name, tech.rules.grid, &mut f).unwrap();
            let got = build(&f);
            let twin = name.ends_with("-exact") || name.ends_with("-min");
            // The just-inside twins of a DRC fault redraw the design's own geometry; every other case moves it.
            assert_eq!(geometry(&got.cell) == g0, twin, "{name}");
            assert_eq!(got.circuit != base.circuit, name.ends_with("-both"), "{name}");
        }
        assert!(check_fault(Some("tank-short"), &primitives::FAULTS, "primitives").unwrap_err().contains("unknown fault 'tank-short' of primitives"));
        assert!(check_fault(Some("ntap-removed"), &FAULTS, "sro_core").is_err());
        assert!(check_fault(Some("ntap-removed"), &primitives::FAULTS, "primitives").is_ok());
    }

    /// The block's views: a subckt per cell, children before parents, the two-level cell two levels
    /// deep; a GDS struct per cell; the declared ports and pins.
    #[test]
    fn primitives_views_are_hierarchical() {
        let tech = Tech::from_env().expect("nokit: set PDK_ROOT");
        let b = Block::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../blocks/primitives/block.toml"))).unwrap();
        let sizes = primitives::Sizes::new(&tech);
        let built = primitives::build(&tech, &sizes, &b.port_names(), &primitives::Faults::default()).unwrap();
        b.check_circuit_but(&built.circuit, &built.bare).unwrap();
        b.check_pins(&built.pins, "layout").unwrap();
        // A tap ring's port is no device's net; check_circuit alone refuses it.
        assert!(b.check_circuit(&built.circuit).unwrap_err().contains("port ntap_min is not a net"));
        let cdl = views::cdl::netlist(&built.circuit, "t").unwrap();
        let at = |s: &str| cdl.find(s).unwrap_or_else(|| panic!("no {s} in\n{cdl}"));
        assert!(at(".SUBCKT rppd_typ a b sub") < at(".SUBCKT rpair a b sub"));
        assert!(at(".SUBCKT rpair a b sub") < at(".SUBCKT primitives VSS"));
        assert!(cdl.contains("Xr1 a mid sub rppd_typ\nXr2 mid b sub rppd_typ\n"), "{cdl}");
        assert!(cdl.contains("RRr0 a b sub rppd w=1u l=10u b=0 m=1\n"), "{cdl}");
        assert!(cdl.contains("MMm0 d g s b sg13_lv_pmos W=4u L=0.5u ng=2 m=1\n"), "{cdl}");
        assert!(cdl.contains("Xrpair rpair_a rpair_b VSS rpair\n"), "{cdl}");
        assert_eq!(cdl.matches(".SUBCKT ").count(), 11);
        let spice = views::spice::netlist(&tech, &built.circuit, &views::spice::SpiralText::default(), "t", &views::estimate::Parasitics::none()).unwrap();
        assert!(spice.contains("XRr0 a b sub rppd w=1u l=10u b=0 m=1\n"), "{spice}");
        assert_eq!(spice.matches("sg13_lv_pmos w=2u l=0.5u ng=1").count(), 2, "typical PMOS: one card per finger");
        let names: Vec<&str> = built.cell.cells().unwrap().iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names.last(), Some(&"primitives"));
        let rpair = built.cell.cells().unwrap().into_iter().find(|c| c.name == "rpair").unwrap().clone();
        assert_eq!(rpair.insts.len(), 2);
        assert!(rpair.insts.iter().all(|i| i.cell.name == "rppd_typ"));
        let lib = views::gds::cell_library(&built.cell).unwrap();
        assert_eq!(lib.structs.len(), names.len());
    }
}
