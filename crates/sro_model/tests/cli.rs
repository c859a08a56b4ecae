//! Command-line behaviour: output files, error handling, exit codes.

use sro_model::analysis::{MAX_OPERATIONS, MAX_STORAGE};
use std::fs;
use std::path::PathBuf;
use std::process::{Command, Output, Stdio};
use std::time::{Duration, Instant};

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
    fs::create_dir_all(out.parent().unwrap()).unwrap(); // output folders are not created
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
    fs::create_dir_all(&dir).unwrap(); // output folders are not created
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

#[test]
fn project_operating_point_runs() {
    // Its harmonic windows reach negative frequencies; this used to be refused.
    let o = sro_model(&["run", "--f0", "4.5e9", "--fq", "50e6", "--q0", "8"]);
    assert!(o.status.success(), "{}", stderr(&o));
    let stdout = String::from_utf8_lossy(&o.stdout);
    let k: f64 = stdout
        .lines()
        .find_map(|l| l.strip_prefix("K      = "))
        .and_then(|rest| rest.split_whitespace().next())
        .and_then(|v| v.parse().ok())
        .unwrap_or_else(|| panic!("no K in {stdout}"));
    // Time-domain K of this case is 41.20 dB (tests/powers.rs).
    assert!((k - 41.2).abs() < 0.1, "K = {k} dB");
}

#[test]
fn oversized_run_is_refused_at_once_naming_the_limit() {
    let limit = format!("limit of {MAX_OPERATIONS:.0e}");
    // f_q = 1 kHz: 3.7e6 noise impulses, ~2.5e13 multiply-adds (hours, and TB of
    // memory). --n 100000 in the reference: the envelope search alone is 6.4e11.
    for args in [&["run", "--fq", "1e3"][..], &["reference", "--n", "100000"][..]] {
        let start = Instant::now();
        let o = sro_model(args);
        let elapsed = start.elapsed();
        assert!(!o.status.success(), "{args:?} should be refused");
        let err = stderr(&o);
        assert!(err.contains("run too large") && err.contains(&limit), "{args:?}: {err}");
        assert!(err.contains("complex multiply-adds"), "{args:?}: the count is named: {err}");
        assert!(o.stdout.is_empty(), "{args:?}: nothing run");
        // Refused before any solving (the run itself would take hours).
        assert!(elapsed < Duration::from_secs(10), "{args:?} took {elapsed:?}");
    }
    // The limits are in the usage text.
    let o = sro_model(&["help"]);
    let usage = String::from_utf8_lossy(&o.stdout);
    assert!(usage.contains(&format!("{MAX_OPERATIONS:.0e} complex multiply-adds")), "{usage}");
    assert!(usage.contains(&format!("{MAX_STORAGE:.0e} stored complex values")), "{usage}");
}

/// Run with stdout connected to `stdout`; it must fail cleanly.
fn assert_clean_stdout_failure(args: &[&str], stdout: Stdio, what: &str) {
    let o = Command::new(env!("CARGO_BIN_EXE_sro-model"))
        .args(args)
        .stdout(stdout)
        .stderr(Stdio::piped())
        .output()
        .expect("run sro-model");
    let err = stderr(&o);
    assert!(!o.status.success(), "{args:?} to {what} should fail");
    assert!(o.status.code().is_some(), "{args:?} to {what}: killed by a signal: {:?}", o.status);
    assert!(err.contains("error: cannot write to stdout: "), "{args:?} to {what}: {err}");
    assert!(!err.contains("panicked") && !err.contains("backtrace"), "{args:?} to {what}: {err}");
}

#[test]
fn closed_or_full_stdout_is_a_clean_error() {
    let commands: &[&[&str]] = &[
        &["reference"],
        &["run", "--r", "1", "--m", "4"],
        &["help"],
        &[], // usage, then "missing subcommand"
    ];
    for args in commands {
        // Pipe whose read end is closed before the program starts: EPIPE. The write end is the stdin
        // of a child that has already exited (its read end died with it); std::io::pipe needs Rust 1.87,
        // newer than Debian's 1.85.
        let mut reader = Command::new("true").stdin(Stdio::piped()).spawn().expect("run true");
        let writer = reader.stdin.take().expect("pipe to true");
        reader.wait().expect("wait for true");
        assert_clean_stdout_failure(args, Stdio::from(writer), "a closed pipe");
        // /dev/full: ENOSPC.
        let full = fs::OpenOptions::new().write(true).open("/dev/full").unwrap();
        assert_clean_stdout_failure(args, Stdio::from(full), "/dev/full");
    }
}

#[test]
fn missing_output_folder_is_an_error_and_not_created() {
    let dir = scratch_dir("missing");
    let cases: [(&[&str], &str, PathBuf); 2] = [
        (&["run", "--r", "1", "--m", "4", "--spectrum"], "spectrum", dir.join("a/b/spec.tsv")),
        (&["reference", "--out"], "reference", dir.join("c/table.tsv")),
    ];
    for (args, name, path) in cases {
        let mut full: Vec<&str> = args.to_vec();
        full.push(path.to_str().unwrap());
        let o = sro_model(&full);
        assert!(!o.status.success(), "{name}: should fail");
        let err = stderr(&o);
        assert!(err.contains("does not exist"), "{name}: {err}");
        assert!(o.stdout.is_empty(), "{name}: refused before the analysis");
        assert!(!path.parent().unwrap().exists(), "{name}: folder was created");
    }
    assert!(!dir.exists(), "scratch folder was created");
}
