//! Command-line behaviour: output files, error handling, exit codes.

use std::fs;
use std::path::PathBuf;
use std::process::{Command, Output};

fn sro_model(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_sro-model")).args(args).output().expect("run sro-model")
}

fn scratch_dir(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("sro_model_cli_{}_{name}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    dir
}

fn stderr(o: &Output) -> String {
    String::from_utf8_lossy(&o.stderr).into_owned()
}

#[test]
fn reference_writes_tsv_table() {
    let dir = scratch_dir("reference");
    let out = dir.join("nested/reference.tsv");
    let o = sro_model(&["reference", "--out", out.to_str().unwrap()]);
    assert!(o.status.success(), "{}", stderr(&o));
    let stdout = String::from_utf8_lossy(&o.stdout);
    assert!(stdout.contains("paper (compared only)"));
    assert!(stdout.contains("wall time"));
    let text = fs::read_to_string(&out).unwrap();
    let mut lines = text.lines();
    assert_eq!(lines.next(), Some("quench\tK_dB\tPsig_dBV\tPnoise_dBV\tSNR_dB"));
    let names: Vec<&str> = lines
        .map(|l| {
            let fields: Vec<&str> = l.split('\t').collect();
            assert_eq!(fields.len(), 5, "{l}");
            for f in &fields[1..] {
                assert!(f.parse::<f64>().unwrap().is_finite());
            }
            fields[0]
        })
        .collect();
    assert_eq!(names, ["sinusoidal", "rectangular", "sawtooth"]);
    // Only the final file is left behind.
    assert_eq!(fs::read_dir(out.parent().unwrap()).unwrap().count(), 1);
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn run_prints_figures_with_units_and_spectrum() {
    let dir = scratch_dir("run");
    let spectrum = dir.join("spec.tsv");
    let o = sro_model(&[
        "run", "--shape", "rectangular", "--harmonics", "15", "--r", "1", "--m", "4",
        "--spectrum", spectrum.to_str().unwrap(),
    ]);
    assert!(o.status.success(), "{}", stderr(&o));
    let stdout = String::from_utf8_lossy(&o.stdout);
    for needle in ["K      =", " dB", "Psig   =", "dBV", "Pnoise =", "SNR    ="] {
        assert!(stdout.contains(needle), "missing {needle:?} in {stdout}");
    }
    let text = fs::read_to_string(&spectrum).unwrap();
    assert!(text.starts_with("kind\tfreq_Hz\tvalue\tunit\n"));
    assert!(text.lines().any(|l| l.starts_with("signal_line\t")));
    assert!(text.lines().any(|l| l.starts_with("noise_psd\t")));
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn bad_inputs_fail_cleanly() {
    let cases: &[(&[&str], &str)] = &[
        (&["run", "--q0", "0"], "Q0"),
        (&["run", "--q0", "-3"], "Q0"),
        (&["run", "--m", "-1"], "negative"),
        (&["run", "--shape", "triangle"], "unknown quench shape"),
        (&["run", "--f0", "abc"], "not a finite number"),
        (&["run", "--m", "ten"], "not an integer"),
        (&["run", "--n", "5"], "too small"),
        (&["run", "--bogus", "1"], "unknown option"),
        (&["run", "--q0"], "needs a value"),
        (&["frobnicate"], "unknown subcommand"),
        (&[], "missing subcommand"),
    ];
    for (args, needle) in cases {
        let o = sro_model(args);
        assert!(!o.status.success(), "{args:?} should fail");
        let err = stderr(&o);
        assert!(err.contains(needle), "{args:?}: expected {needle:?} in {err:?}");
    }
}

#[test]
fn failed_reference_leaves_no_file() {
    let dir = scratch_dir("nofile");
    let out = dir.join("reference.tsv");
    let o = sro_model(&["reference", "--out", out.to_str().unwrap(), "--n", "5"]);
    assert!(!o.status.success());
    assert!(stderr(&o).contains("too small"));
    assert!(!out.exists());

    // Target is a directory: the rename fails and the temp file is removed.
    fs::create_dir_all(out.join("occupied")).unwrap();
    let o = sro_model(&["reference", "--out", out.to_str().unwrap()]);
    assert!(!o.status.success());
    assert!(stderr(&o).contains("cannot write"));
    let leftovers: Vec<_> = fs::read_dir(&dir).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(leftovers, vec![std::ffi::OsString::from("reference.tsv")], "only the pre-existing dir");
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn bench_reports_time() {
    let o = sro_model(&["bench", "--repeat", "1"]);
    assert!(o.status.success(), "{}", stderr(&o));
    assert!(String::from_utf8_lossy(&o.stdout).contains("three reference cases"));
}
