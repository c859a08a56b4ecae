//! `sro-model` command line: reference table, one arbitrary case, benchmark.

use sro_model::analysis::{
    analyse, resolve_grid, CaseInput, CaseResult, Discretisation, MAX_IMPULSES, MAX_OPERATIONS,
    MAX_STORAGE,
};
use sro_model::network::Network;
use sro_model::quench::{Quench, QuenchShape, PAPER_HARMONICS};
use sro_model::reference;
use std::collections::HashMap;
use std::fs;
use std::io::{self, Write};
use std::path::Path;
use std::process::ExitCode;
use std::time::Instant;

/// Usage text; the size limits are those of the analysis module.
fn usage() -> String {
    format!(
        "\
sro-model: frequency-domain signal/noise model of a super-regenerative oscillator

USAGE:
  sro-model reference [--out FILE.tsv] [--r R] [--n N]
      The paper's three quench shapes; prints our figures beside the paper's
      and the wall time, and writes the TSV table if --out is given.
  sro-model run [OPTIONS] [--spectrum FILE.tsv]
      One case. Defaults are the paper's sinusoidal reference case.
        --shape sinusoidal|rectangular|sawtooth   (default sinusoidal)
        --b0 B0            quench mean (0.8)
        --pp PP            quench peak-to-peak (sinusoid 0.986 = 4*B1; rectangular 0.7049; sawtooth 1.1693)
        --b1 B1            sinusoid only: B1 instead of --pp
        --harmonics L      Fourier harmonics for rectangular/sawtooth (101)
        --k0 K0 (1)  --q0 Q0 (50)  --f0 HZ (2.4e9)  --fq HZ (2.4e6)
        --amp V            input phasor amplitude A, input power 2A^2 (1.5811e-5)
        --fin HZ           input frequency (f0)
        --noise-psd V2HZ   double-sided input noise PSD (R k_B T/2, R=50, T=290)
        --m M (10)  --r R (4)  --n N (ceil((K1+K2)/m))
      --spectrum writes signal lines (V^2) and noise PSD (V^2/Hz) vs frequency.
  sro-model bench [--repeat N]
      Times the three reference cases (release build recommended).

LIMITS:
  A case is refused before any solving if its size, counted from K1+K2, m,
  N and the quench harmonics L, exceeds {MAX_OPERATIONS:.0e} complex multiply-adds or
  {MAX_STORAGE:.0e} stored complex values (16 bytes each), or if K1+K2 >= {MAX_IMPULSES:.0e}.
  Output folders (--out, --spectrum) must exist; they are not created.
"
    )
}

/// writeln! to the command output; a failed write (closed pipe, full disk)
/// becomes the command's error instead of a panic.
macro_rules! say {
    ($out:expr) => {
        writeln!($out).map_err(stdout_error)?
    };
    ($out:expr, $($arg:tt)*) => {
        writeln!($out, $($arg)*).map_err(stdout_error)?
    };
}

fn stdout_error(e: io::Error) -> String {
    format!("cannot write to stdout: {e}")
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    // All output goes through this writer (never println!, which panics on
    // a closed stdout); it is flushed before reporting success.
    let mut out = io::stdout().lock();
    let result = run_cli(&args, &mut out).and_then(|()| out.flush().map_err(stdout_error));
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(msg) => {
            // Not eprintln!: a closed stderr must not panic either.
            let _ = writeln!(io::stderr(), "error: {msg}");
            ExitCode::from(2)
        }
    }
}

fn run_cli(args: &[String], out: &mut impl Write) -> Result<(), String> {
    let Some((command, rest)) = args.split_first() else {
        write!(out, "{}", usage()).map_err(stdout_error)?;
        return Err("missing subcommand".into());
    };
    match command.as_str() {
        "reference" => cmd_reference(&parse_flags(rest, &["out", "r", "n"])?, out),
        "run" => cmd_run(
            &parse_flags(
                rest,
                &[
                    "shape", "b0", "pp", "b1", "harmonics", "k0", "q0", "f0", "fq", "amp", "fin",
                    "noise-psd", "m", "r", "n", "spectrum",
                ],
            )?,
            out,
        ),
        "bench" => cmd_bench(&parse_flags(rest, &["repeat"])?, out),
        "help" | "--help" | "-h" => write!(out, "{}", usage()).map_err(stdout_error),
        other => Err(format!("unknown subcommand '{other}' (try: sro-model help)")),
    }
}

/// `--name value` pairs; every flag takes a value and may appear once.
fn parse_flags(args: &[String], allowed: &[&str]) -> Result<HashMap<String, String>, String> {
    let mut flags = HashMap::new();
    let mut it = args.iter();
    while let Some(arg) = it.next() {
        let name = arg
            .strip_prefix("--")
            .ok_or_else(|| format!("unexpected argument '{arg}'"))?;
        let (name, inline) = match name.split_once('=') {
            Some((n, v)) => (n, Some(v.to_string())),
            None => (name, None),
        };
        if !allowed.contains(&name) {
            return Err(format!("unknown option '--{name}'"));
        }
        let value = match inline {
            Some(v) => v,
            None => it.next().cloned().ok_or_else(|| format!("option '--{name}' needs a value"))?,
        };
        if flags.insert(name.to_string(), value).is_some() {
            return Err(format!("option '--{name}' given twice"));
        }
    }
    Ok(flags)
}

fn float_flag(flags: &HashMap<String, String>, name: &str) -> Result<Option<f64>, String> {
    flags
        .get(name)
        .map(|s| {
            s.trim()
                .parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| format!("--{name}: '{s}' is not a finite number"))
        })
        .transpose()
}

fn count_flag(flags: &HashMap<String, String>, name: &str) -> Result<Option<usize>, String> {
    flags
        .get(name)
        .map(|s| {
            let v: i64 = s
                .trim()
                .parse()
                .map_err(|_| format!("--{name}: '{s}' is not an integer"))?;
            if v < 0 {
                return Err(format!("--{name} must not be negative (got {v})"));
            }
            Ok(v as usize)
        })
        .transpose()
}

fn apply_discretisation_flags(
    case: &mut CaseInput,
    flags: &HashMap<String, String>,
) -> Result<(), String> {
    if let Some(m) = count_flag(flags, "m")? {
        case.discretisation.m = m;
    }
    if let Some(r) = float_flag(flags, "r")? {
        case.discretisation.r = r;
    }
    if let Some(n) = count_flag(flags, "n")? {
        case.discretisation.harmonics = Some(n);
    }
    Ok(())
}

struct ReferenceRow {
    shape: QuenchShape,
    result: CaseResult,
}

/// The three reference cases with the discretisation flags applied; the
/// inputs and size limits of all three are checked before any is run.
fn reference_cases(flags: &HashMap<String, String>) -> Result<Vec<(QuenchShape, CaseInput)>, String> {
    let mut cases = Vec::new();
    for shape in QuenchShape::ALL {
        let mut case = reference::case(shape);
        apply_discretisation_flags(&mut case, flags)?;
        resolve_grid(&case).map_err(|e| format!("{shape}: {e}"))?;
        cases.push((shape, case));
    }
    Ok(cases)
}

fn run_reference_cases(
    cases: &[(QuenchShape, CaseInput)],
) -> Result<(Vec<ReferenceRow>, std::time::Duration), String> {
    let start = Instant::now();
    let mut rows = Vec::new();
    for (shape, case) in cases {
        let result = analyse(case).map_err(|e| format!("{shape}: {e}"))?;
        rows.push(ReferenceRow { shape: *shape, result });
    }
    Ok((rows, start.elapsed()))
}

fn cmd_reference(flags: &HashMap<String, String>, out: &mut impl Write) -> Result<(), String> {
    let cases = reference_cases(flags)?;
    if let Some(path) = flags.get("out") {
        check_output_folder(Path::new(path))?;
    }
    let (rows, elapsed) = run_reference_cases(&cases)?;
    let grid = rows[0].result.grid;
    say!(
        out,
        "Reference case: k0=1 Q0=50 f0=2.4 GHz fq=2.4 MHz B0=0.8, m={} r={} K1={} K2={} N={}",
        grid.m,
        reference::case(QuenchShape::Sinusoidal).discretisation.r,
        grid.k1,
        grid.k2,
        grid.n
    );
    say!(out, "Input: -80 dBm/50 ohm (A0^2 = 2.5e-10 V^2), noise eta/2 = {:.4e} V^2/Hz", reference::input_noise_psd());
    say!(out);
    say!(
        out,
        "{:<12} | {:>8} {:>8} | {:>10} {:>10} | {:>12} {:>10} | {:>8} {:>8}",
        "quench", "K_dB", "paper", "Psig_dBV", "paper", "Pnoise_dBV", "paper", "SNR_dB", "paper"
    );
    say!(out, "{}", "-".repeat(106));
    for row in &rows {
        let paper = reference::paper_figures(row.shape);
        let r = &row.result;
        say!(
            out,
            "{:<12} | {:>8.2} {:>8.1} | {:>10.2} {:>10.1} | {:>12.2} {:>10.1} | {:>8.2} {:>8.1}",
            row.shape.name(),
            r.gain_db(),
            paper.gain_db,
            r.signal_dbv(),
            paper.signal_dbv,
            r.noise_dbv(),
            paper.noise_dbv,
            r.snr_db(),
            paper.snr_db
        );
    }
    say!(out, "(columns 'paper' = paper (compared only): figures printed in Bonet-Dalmau et al., not used as pass marks)");
    say!(out, "wall time, three cases: {:.3} s", elapsed.as_secs_f64());

    if let Some(path) = flags.get("out") {
        let mut tsv = String::from("quench\tK_dB\tPsig_dBV\tPnoise_dBV\tSNR_dB\n");
        for row in &rows {
            let r = &row.result;
            tsv.push_str(&format!(
                "{}\t{:.3}\t{:.3}\t{:.3}\t{:.3}\n",
                row.shape.name(),
                r.gain_db(),
                r.signal_dbv(),
                r.noise_dbv(),
                r.snr_db()
            ));
        }
        write_atomically(Path::new(path), &tsv)?;
        say!(out, "wrote {path}");
    }
    Ok(())
}

fn cmd_run(flags: &HashMap<String, String>, out: &mut impl Write) -> Result<(), String> {
    let shape: QuenchShape = flags.get("shape").map(|s| s.parse()).transpose()?.unwrap_or(QuenchShape::Sinusoidal);
    let b0 = float_flag(flags, "b0")?.unwrap_or(reference::B0);
    let harmonics = count_flag(flags, "harmonics")?.unwrap_or(PAPER_HARMONICS);
    let pp = float_flag(flags, "pp")?;
    let b1 = float_flag(flags, "b1")?;
    let quench = match (shape, pp, b1) {
        (_, Some(_), Some(_)) => return Err("give either --pp or --b1, not both".into()),
        (QuenchShape::Sinusoidal, None, Some(b1)) => Quench::sinusoidal_b1(b0, b1),
        (_, None, Some(_)) => return Err("--b1 applies to the sinusoidal quench only".into()),
        (_, Some(pp), None) => Quench::from_shape(shape, b0, pp, harmonics),
        (QuenchShape::Sinusoidal, None, None) => Quench::sinusoidal_b1(b0, reference::SINE_B1),
        (QuenchShape::Rectangular, None, None) => {
            Quench::from_shape(shape, b0, reference::RECT_PEAK_TO_PEAK, harmonics)
        }
        (QuenchShape::Sawtooth, None, None) => {
            Quench::from_shape(shape, b0, reference::SAW_PEAK_TO_PEAK, harmonics)
        }
    };
    let network = Network {
        k0: float_flag(flags, "k0")?.unwrap_or(reference::K0),
        q0: float_flag(flags, "q0")?.unwrap_or(reference::Q0),
        f0_hz: float_flag(flags, "f0")?.unwrap_or(reference::F0_HZ),
    };
    let mut case = CaseInput {
        network,
        fq_hz: float_flag(flags, "fq")?.unwrap_or(reference::FQ_HZ),
        quench,
        signal_amplitude: float_flag(flags, "amp")?.unwrap_or(reference::SIGNAL_AMPLITUDE),
        signal_freq_hz: float_flag(flags, "fin")?.unwrap_or(network.f0_hz),
        noise_psd: float_flag(flags, "noise-psd")?.unwrap_or_else(reference::input_noise_psd),
        discretisation: Discretisation { m: reference::M, r: reference::R, harmonics: None },
    };
    apply_discretisation_flags(&mut case, flags)?;
    // Inputs and size limit, then the output folder, before any solving.
    resolve_grid(&case)?;
    if let Some(path) = flags.get("spectrum") {
        check_output_folder(Path::new(path))?;
    }

    let start = Instant::now();
    let r = analyse(&case)?;
    let elapsed = start.elapsed();
    say!(
        out,
        "quench {shape} (L={}), m={} r={} K1={} K2={} N={}",
        case.quench.harmonics(),
        r.grid.m,
        case.discretisation.r,
        r.grid.k1,
        r.grid.k2,
        r.grid.n
    );
    say!(out, "K      = {:.3} dB  (peak envelope amplitude gain {:.4e})", r.gain_db(), r.gain);
    say!(out, "Psig   = {:.3} dBV ({:.4e} V^2)", r.signal_dbv(), r.signal_power);
    say!(out, "Pnoise = {:.3} dBV ({:.4e} V^2)", r.noise_dbv(), r.noise_power);
    say!(out, "SNR    = {:.3} dB", r.snr_db());
    say!(out, "time   = {:.3} s", elapsed.as_secs_f64());

    if let Some(path) = flags.get("spectrum") {
        let mut tsv = String::from("kind\tfreq_Hz\tvalue\tunit\n");
        for line in &r.signal_lines {
            tsv.push_str(&format!("signal_line\t{:.6}\t{:.6e}\tV^2\n", line.freq_hz, line.power));
        }
        for bin in &r.noise_spectrum {
            tsv.push_str(&format!("noise_psd\t{:.6}\t{:.6e}\tV^2/Hz\n", bin.freq_hz, bin.psd));
        }
        write_atomically(Path::new(path), &tsv)?;
        say!(out, "wrote {path}");
    }
    Ok(())
}

fn cmd_bench(flags: &HashMap<String, String>, out: &mut impl Write) -> Result<(), String> {
    let repeat = count_flag(flags, "repeat")?.unwrap_or(5).max(1);
    let cases = reference_cases(&HashMap::new())?;
    let mut times = Vec::with_capacity(repeat);
    for _ in 0..repeat {
        let (_, elapsed) = run_reference_cases(&cases)?;
        times.push(elapsed.as_secs_f64());
    }
    times.sort_by(f64::total_cmp);
    let threads = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    say!(
        out,
        "three reference cases, {repeat} runs on {threads} threads: min {:.3} s, median {:.3} s, max {:.3} s",
        times[0],
        times[times.len() / 2],
        times[times.len() - 1]
    );
    if cfg!(debug_assertions) {
        say!(out, "(debug build: timings are not representative; use --release)");
    }
    Ok(())
}

/// Folder that will hold an output file.
fn output_folder(path: &Path) -> &Path {
    match path.parent() {
        Some(d) if !d.as_os_str().is_empty() => d,
        _ => Path::new("."),
    }
}

/// An output file's folder must already exist: a mistyped path is an error,
/// not a new directory tree. Checked before the analysis runs.
fn check_output_folder(path: &Path) -> Result<(), String> {
    let dir = output_folder(path);
    if dir.is_dir() {
        Ok(())
    } else {
        Err(format!(
            "cannot write {}: output folder {} does not exist (it is not created)",
            path.display(),
            dir.display()
        ))
    }
}

/// Write via a temporary file in the same directory and rename, so a reader
/// never sees a half-written file and a failure leaves nothing behind.
fn write_atomically(path: &Path, contents: &str) -> Result<(), String> {
    check_output_folder(path)?;
    let dir = output_folder(path);
    let file_name = path
        .file_name()
        .ok_or_else(|| format!("'{}' is not a file path", path.display()))?;
    let tmp = dir.join(format!(".{}.tmp.{}", file_name.to_string_lossy(), std::process::id()));
    let result = (|| {
        let mut f = fs::File::create(&tmp)?;
        f.write_all(contents.as_bytes())?;
        f.sync_all()?;
        fs::rename(&tmp, path)
    })();
    result.map_err(|e| {
        let _ = fs::remove_file(&tmp);
        format!("cannot write {}: {e}", path.display())
    })
}
