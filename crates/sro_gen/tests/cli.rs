//! The built `sro-gen` binary: bad sizes, a missing kit, an unknown block, a block that is not
//! built and a declaration that does not fit the circuit are refused with a clear message and a
//! non-zero exit, and a failed run leaves its output folder as it was (no view, no temporary).

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const GEN: &str = env!("CARGO_BIN_EXE_sro-gen");
const VIEWS: [&str; 7] =
    ["sro_core.spice", "sro_core.cdl", "sro_core.lef", "sro_core.gds", "sro_core_pex_in.cdl", "sro_core_spirals.spice", "sro_core_pex_in.gds"];
const FAULTS: [&str; 10] = [
    "pair-half-width", "tank-short", "spacing-cut", "spacing-min", "no-guard-ring", "net-open", "tail-mis-sized", "width-step",
    "pin-wrong-net", "trim-half-width",
];

/// The repository: the blocks' declarations are under it.
fn repo() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

/// The folder of the repository's sro_core declaration (a `--block` argument with a '/').
fn sro_core() -> String {
    repo().join("blocks/sro_core").to_str().unwrap().to_string()
}

/// A fresh, empty folder for one test.
fn scratch(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("cli_{name}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// The kit as the flow finds it: $PDK_ROOT, default /opt/pdk (README).
fn pdk_root() -> String {
    std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into())
}

/// sro-gen --block <the repository's sro_core> --out OUT ARGS.
fn gen(out: &Path, args: &[&str]) -> Output {
    gen_block(&sro_core(), out, args)
}

fn gen_block(block: &str, out: &Path, args: &[&str]) -> Output {
    Command::new(GEN)
        .arg("--block")
        .arg(block)
        .arg("--out")
        .arg(out)
        .args(args)
        .env("PDK_ROOT", pdk_root())
        .env_remove("SG13G2_KIT")
        .output()
        .expect("cannot run sro-gen")
}

fn listing(d: &Path) -> Vec<String> {
    let mut v: Vec<String> = std::fs::read_dir(d).unwrap().map(|e| e.unwrap().file_name().into_string().unwrap()).collect();
    v.sort();
    v
}

fn stderr(o: &Output) -> String {
    String::from_utf8_lossy(&o.stderr).into_owned()
}

/// Run with one bad parameter: non-zero exit, a message naming the parameter, the value and the
/// limit, and an output folder left empty.
fn refused(test: &str, param: &str, limit: &str) {
    let d = scratch(test);
    let o = gen(&d, &["--param", param]);
    let e = stderr(&o);
    assert!(!o.status.success(), "{param}: exit {:?}", o.status);
    let (name, value) = param.split_once('=').unwrap();
    assert!(e.contains(name) && e.contains(value) && e.contains(limit), "{param}: message '{e}' must name the limit {limit}");
    assert!(listing(&d).is_empty(), "{param}: left {:?}", listing(&d));
    std::fs::remove_dir_all(&d).unwrap();
}

#[test]
fn finger_count_that_would_wrap_is_refused() {
    // 2^32 + 1: cast to u32 it used to become ng = 1.
    refused("ng_wrap", "pair_ng=4294967297", "limit 500");
}

#[test]
fn huge_width_is_refused_before_drawing() {
    // Used to draw until it held 24 GB.
    refused("huge_w", "tail_w=1000000000000", "limit 1000000 nm");
}

#[test]
fn huge_spiral_is_refused_and_writes_no_view() {
    // Used to fail at the GDS after writing the SPICE, CDL and LEF views.
    refused("huge_d", "spiral_inner_d=4000000000", "limit 1000000 nm");
}

#[test]
fn values_beyond_any_integer_and_below_the_range_are_refused() {
    refused("beyond_i64", "trim_lsb_side=99999999999999999999999", "1..12500 nm");
    refused("zero", "spiral_turns=0", "limit 1");
    refused("negative", "input_w=-2000", "limit 1 nm");
}

#[test]
fn bad_size_into_a_new_folder_creates_nothing() {
    let d = scratch("new_folder");
    let out = d.join("a/b");
    let o = gen(&out, &["--param", "mirror_ng=501"]);
    assert!(!o.status.success());
    assert!(stderr(&o).contains("limit 500"), "{}", stderr(&o));
    assert!(listing(&d).is_empty(), "left {:?}", listing(&d));
    std::fs::remove_dir_all(&d).unwrap();
}

#[test]
fn a_size_the_drawer_refuses_writes_no_view() {
    // In range, but too small for 5 turns: refused by the spiral drawer, after the netlists could
    // have been built; nothing may be written.
    let d = scratch("drawer");
    let o = gen(&d, &["--param", "spiral_inner_d=20000"]);
    assert_eq!(o.status.code(), Some(1), "{}", stderr(&o));
    assert!(stderr(&o).contains("too small"), "{}", stderr(&o));
    assert!(listing(&d).is_empty(), "left {:?}", listing(&d));
    std::fs::remove_dir_all(&d).unwrap();
}

#[test]
fn a_view_that_cannot_be_written_leaves_the_folder_as_it_was() {
    // A folder named like the GDS view is in the way: every other view was already built, and none
    // may appear; an older view in the folder stays as it was.
    let d = scratch("in_the_way");
    std::fs::create_dir(d.join("sro_core.gds")).unwrap();
    std::fs::write(d.join("sro_core.cdl"), b"older run").unwrap();
    let o = gen(&d, &[]);
    assert_eq!(o.status.code(), Some(1), "{}", stderr(&o));
    assert!(stderr(&o).contains("sro_core.gds"), "{}", stderr(&o));
    assert_eq!(listing(&d), ["sro_core.cdl", "sro_core.gds"]);
    assert_eq!(std::fs::read(d.join("sro_core.cdl")).unwrap(), b"older run");
    std::fs::remove_dir_all(&d).unwrap();
}

#[test]
fn a_good_run_writes_every_view_and_no_temporary() {
    let d = scratch("good");
    let o = gen(&d, &[]);
    assert!(o.status.success(), "{}", stderr(&o));
    let mut want: Vec<String> = VIEWS.iter().map(|s| s.to_string()).collect();
    want.sort();
    assert_eq!(listing(&d), want);
    // A failed rerun into the same folder leaves the good views untouched.
    let before: Vec<Vec<u8>> = VIEWS.iter().map(|v| std::fs::read(d.join(v)).unwrap()).collect();
    let o = gen(&d, &["--param", "spiral_turns=21"]);
    assert!(!o.status.success());
    let after: Vec<Vec<u8>> = VIEWS.iter().map(|v| std::fs::read(d.join(v)).unwrap()).collect();
    assert!(before == after, "a failed run changed a view");
    assert_eq!(listing(&d), want);
    std::fs::remove_dir_all(&d).unwrap();
}

/// PDK_ROOT set to `root`: a `nokit:` line, exit 3, no view.
fn nokit(test: &str, root: &Path) {
    let d = scratch(test);
    let out = d.join("out");
    let o = Command::new(GEN)
        .args(["--block", &sro_core(), "--out"])
        .arg(&out)
        .env("PDK_ROOT", root)
        .env_remove("SG13G2_KIT")
        .output()
        .unwrap();
    let e = stderr(&o);
    assert_eq!(o.status.code(), Some(3), "{e}");
    assert!(e.lines().any(|l| l.starts_with("nokit:")), "no line starting 'nokit:' in '{e}'");
    assert!(!out.exists(), "output folder created");
    std::fs::remove_dir_all(&d).unwrap();
}

#[test]
fn empty_pdk_root_is_nokit() {
    let root = scratch("pdk_empty");
    nokit("nokit_empty", &root);
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn pdk_root_with_another_kit_only_is_nokit() {
    let root = scratch("pdk_other");
    std::fs::create_dir_all(root.join("nokit/libs.tech/klayout/tech")).unwrap();
    nokit("nokit_other", &root);
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn help_states_every_range() {
    let o = Command::new(GEN).arg("--help").output().unwrap();
    assert!(o.status.success());
    let h = String::from_utf8_lossy(&o.stdout);
    for (name, range) in [("pair_ng", "1..500"), ("tail_w", "1..1000000 nm"), ("spiral_inner_d", "1..1000000 nm"), ("trim_lsb_side", "1..12500 nm")] {
        assert!(h.lines().any(|l| l.contains(name) && l.contains(range)), "--help lacks {name} {range}:\n{h}");
    }
    for f in FAULTS {
        assert!(h.contains(f), "--help lacks fault {f}");
    }
    for w in ["--block NAME", "--list-faults", "sro-gen spiral"] {
        assert!(h.contains(w), "--help lacks {w}");
    }
}

/// sro-gen ARGS in the folder `cwd`, with the kit.
fn gen_in(cwd: &Path, args: &[&str]) -> Output {
    Command::new(GEN).args(args).current_dir(cwd).env("PDK_ROOT", pdk_root()).env_remove("SG13G2_KIT").output().unwrap()
}

fn stdout(o: &Output) -> String {
    String::from_utf8_lossy(&o.stdout).into_owned()
}

#[test]
fn list_faults_prints_the_names_one_a_line() {
    let o = gen_in(&repo(), &["--block", "sro_core", "--list-faults"]);
    assert!(o.status.success(), "{}", stderr(&o));
    assert_eq!(stdout(&o).lines().collect::<Vec<_>>(), FAULTS);
}

#[test]
fn a_block_is_found_by_name_under_the_current_folder_or_beside_the_generator() {
    // In the repository: blocks/sro_core/block.toml under the current folder.
    let d = scratch("by_name");
    let o = gen_in(&repo(), &["--block", "sro_core", "--out", d.to_str().unwrap()]);
    assert!(o.status.success(), "{}", stderr(&o));
    let mut want: Vec<String> = VIEWS.iter().map(|s| s.to_string()).collect();
    want.sort();
    assert_eq!(listing(&d), want);
    assert!(stdout(&o).contains("block: sro_core"), "{}", stdout(&o));
    // Elsewhere: the repository that holds the generator (target/<profile>/sro-gen), where the
    // build put it inside the repository.
    let elsewhere = scratch("by_name_elsewhere");
    let o = gen_in(&elsewhere, &["--block", "sro_core", "--list-faults"]);
    let beside = Path::new(GEN).ancestors().nth(3).unwrap().join("blocks/sro_core/block.toml");
    if beside.is_file() {
        assert!(o.status.success(), "{}", stderr(&o));
        assert_eq!(stdout(&o).lines().count(), FAULTS.len());
    } else {
        assert_eq!(o.status.code(), Some(2), "{}", stderr(&o));
    }
    std::fs::remove_dir_all(&d).unwrap();
    std::fs::remove_dir_all(&elsewhere).unwrap();
}

#[test]
fn block_is_required_and_an_unknown_one_is_refused() {
    let d = scratch("unknown_block");
    let out = d.join("out");
    let o = gen_in(&d, &["--out", out.to_str().unwrap()]);
    assert_eq!(o.status.code(), Some(2), "{}", stderr(&o));
    assert!(stderr(&o).contains("missing --block NAME"), "{}", stderr(&o));
    let o = gen_in(&d, &["--list-faults"]);
    assert_eq!(o.status.code(), Some(2), "{}", stderr(&o));
    for name in ["no_such_block", "./no_such_block"] {
        let o = gen_in(&d, &["--block", name, "--out", out.to_str().unwrap()]);
        assert_eq!(o.status.code(), Some(2), "{}", stderr(&o));
        assert!(stderr(&o).contains(&format!("unknown block '{name}'")), "{}", stderr(&o));
    }
    assert!(!out.exists(), "output folder created");
    std::fs::remove_dir_all(&d).unwrap();
}

/// A block folder under `d` whose declaration is the repository's sro_core one with each `from`
/// replaced by its `to` (each must occur).
fn declared(d: &Path, name: &str, edits: &[(&str, &str)]) -> String {
    let mut text = std::fs::read_to_string(repo().join("blocks/sro_core/block.toml")).unwrap();
    for (from, to) in edits {
        assert!(text.contains(from), "the declaration has no '{from}'");
        text = text.replacen(from, to, 1);
    }
    let folder = d.join(name);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("block.toml"), text).unwrap();
    folder.to_str().unwrap().to_string()
}

/// The block is refused with exit 1 and a message holding each of `words`; nothing is written.
fn block_refused(test: &str, edits: &[(&str, &str)], words: &[&str]) {
    let d = scratch(test);
    let folder = declared(&d, "blk", edits);
    let out = d.join("out");
    let o = gen_block(&folder, &out, &[]);
    let e = stderr(&o);
    assert_eq!(o.status.code(), Some(1), "{e}");
    for w in words {
        assert!(e.contains(w), "'{e}' lacks '{w}'");
    }
    assert!(!out.exists(), "output folder created: {:?}", listing(&out));
    assert_eq!(listing(&d), ["blk"]);
    std::fs::remove_dir_all(&d).unwrap();
}

#[test]
fn a_block_not_built_is_refused_and_writes_nothing() {
    block_refused("not_built", &[("status = \"built\"", "status = \"not built\"")], &["sro-gen: block sro_core is not built:", "not built"]);
    // Nor are its faults listed.
    let d = scratch("not_built_faults");
    let folder = declared(&d, "blk", &[("status = \"built\"", "status = \"not built\"")]);
    let o = gen_in(&d, &["--block", &folder, "--list-faults"]);
    assert_eq!(o.status.code(), Some(1), "{}", stderr(&o));
    assert!(stdout(&o).is_empty());
    std::fs::remove_dir_all(&d).unwrap();
}

#[test]
fn a_block_of_a_top_cell_without_a_cell_function_is_refused() {
    block_refused(
        "other_top",
        &[("name = \"sro_core\"", "name = \"lna\""), ("top = \"sro_core\"", "top = \"lna_core\"")],
        &["sro-gen: block lna is not built:", "no cell function for its top cell lna_core"],
    );
}

#[test]
fn a_declaration_that_does_not_fit_the_circuit_is_refused() {
    // A port that is not a net of the circuit.
    let vbias = "  { name = \"vbias\", direction = \"input\", use = \"analog\", what = \"bias\" },\n]";
    block_refused("not_a_net", &[("\n]", &format!("\n{vbias}"))], &["port vbias is not a net of the circuit"]);
    // A missing trim bit.
    let trim4 = "  { name = \"trim4\", direction = \"input\",  use = \"signal\", what = \"trim code bit 4 (MSB)\" },\n";
    block_refused("no_trim4", &[(trim4, "")], &["code bit trim4", "not a declared port"]);
    // A narrower code bus.
    block_refused("four_bits", &[("bits = 5", "bits = 4"), ("mid = 16", "mid = 8")], &["bits = 4", "5-bit code bus"]);
    // An internal net declared as a port: the layout has no pin for it.
    let tail = "  { name = \"tail\", direction = \"inout\", use = \"analog\", what = \"tail node\" },\n]";
    block_refused("no_pin", &[("\n]", &format!("\n{tail}"))], &["declared port tail has no pin in the layout"]);
    // A port left out: the layout has its pin, the declaration does not.
    let q = "  { name = \"q\",     direction = \"input\",  use = \"signal\", what = \"quench current into the tail mirror\" },\n";
    block_refused("no_q", &[(q, "")], &["pin q that is not a declared port"]);
    // A declaration that is refused as it is read.
    block_refused("bad_direction", &[("direction = \"output\"", "direction = \"out\"")], &["unknown direction 'out'"]);
    block_refused("twice", &[("name = \"outn\"", "name = \"outp\"")], &["port outp is declared twice"]);
}

fn spiral(args: &[&str], root: &str) -> Output {
    Command::new(GEN).arg("spiral").args(args).env("PDK_ROOT", root).env_remove("SG13G2_KIT").output().expect("cannot run sro-gen")
}

/// A single-ended 4-turn spiral (w 8 um, s 5.5 um) at an inner diameter its underpass landings fit.
const L6N2: [&str; 8] = ["--turns", "4", "--width", "8", "--space", "5.5", "--inner-d", "170"];

#[test]
fn spiral_prints_its_table() {
    let sym = ["--style", "symmetric", "--turns", "4", "--width", "8", "--space", "5.5", "--inner-d", "160"];
    for args in [&L6N2[..], &sym[..]] {
        table_of(args);
    }
}

fn table_of(args: &[&str]) {
    let o = spiral(args, &pdk_root());
    assert!(o.status.success(), "{}", stderr(&o));
    let text = String::from_utf8_lossy(&o.stdout).to_string();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines[0], "quantity\tvalue\tunit");
    let want = [("L_dc", "nH"), ("R_dc", "ohm"), ("L_se", "nH"), ("Q_se", "-"), ("L_diff", "nH"), ("Q_diff", "-"), ("srf_se", "GHz"), ("srf_diff", "GHz")];
    for (i, (q, u)) in want.iter().enumerate() {
        let f: Vec<&str> = lines[i + 1].split('\t').collect();
        assert_eq!((f[0], f[2]), (*q, *u), "row {}", i + 1);
        let v: f64 = f[1].parse().unwrap();
        assert!(v.is_finite() && v > 0.0, "{q} = {v}");
    }
    // A hand check of the numbers' size against the printed second method (current sheet) and the drawn
    // length: L_dc within 10 % of the current-sheet L; R_dc between 11 mohm/sq x length / w and 1.3 times that.
    let get = |q: &str| -> f64 { lines.iter().find(|l| l.starts_with(&format!("{q}\t"))).unwrap().split('\t').nth(1).unwrap().parse().unwrap() };
    assert!((get("L_dc") / get("L_sheet") - 1.0).abs() < 0.10, "L_dc {} vs {}", get("L_dc"), get("L_sheet"));
    let r_tm2 = 0.011 * get("len_tm2") / 8.0;
    assert!(get("R_dc") > r_tm2 && get("R_dc") < 1.3 * r_tm2, "R_dc {} vs {r_tm2}", get("R_dc"));
    assert!(get("srf_diff") > get("srf_se"), "the differential resonance lies above the single-ended one");
}

#[test]
fn spiral_refuses_bad_input() {
    let root = pdk_root();
    let with = |k: &str, v: &str| -> Vec<String> {
        let mut a: Vec<String> = L6N2.iter().map(|s| s.to_string()).collect();
        let i = a.iter().position(|x| x == k).unwrap();
        a[i + 1] = v.to_string();
        a
    };
    for (k, v, msg) in [("--turns", "0", "out of range"), ("--turns", "2.5", "whole number"), ("--width", "abc", "not a number"),
                        ("--width", "-8", "out of range"), ("--space", "1e9", "out of range"), ("--inner-d", "160.0001", "finer than 1 nm")] {
        let a = with(k, v);
        let o = spiral(&a.iter().map(|s| s.as_str()).collect::<Vec<_>>(), &root);
        assert_eq!(o.status.code(), Some(2), "{k} {v}: {}", stderr(&o));
        assert!(stderr(&o).contains(msg), "{k} {v}: {}", stderr(&o));
    }
    let o = spiral(&["--turns", "4", "--width", "8"], &root);
    assert_eq!(o.status.code(), Some(2));
    assert!(stderr(&o).contains("missing --space"), "{}", stderr(&o));
    let mut a: Vec<&str> = L6N2.to_vec();
    a.extend(["--freq", "5e11"]);
    assert_eq!(spiral(&a, &root).status.code(), Some(2));
    // Sizes the drawer refuses (below the kit's TopMetal2 width, off grid, too small inside): exit 1, its message.
    for (k, v, msg) in [("--width", "1.5", "TM2.a"), ("--width", "8.002", "grid"), ("--inner-d", "40", "too small")] {
        let a = with(k, v);
        let o = spiral(&a.iter().map(|s| s.as_str()).collect::<Vec<_>>(), &root);
        assert_eq!(o.status.code(), Some(1), "{k} {v}: {}", stderr(&o));
        assert!(stderr(&o).contains(msg), "{k} {v}: {}", stderr(&o));
        assert!(o.stdout.is_empty(), "no table on a refused size");
    }
    // No kit: exit 3 with a nokit line.
    let empty = scratch("spiral_nokit");
    let o = spiral(&L6N2, empty.to_str().unwrap());
    assert_eq!(o.status.code(), Some(3), "{}", stderr(&o));
    assert!(stderr(&o).starts_with("nokit"), "{}", stderr(&o));
}
