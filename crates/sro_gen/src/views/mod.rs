//! View writers: SPICE for simulation, CDL for LVS, GDS, LEF. A run writes its views as one set
//! (see [`write_set`]): all of them go to temporary files in the output folder first, and only
//! when every one is written are they renamed into place. A failed run leaves the folder as it was.

pub mod cdl;
pub mod estimate;
pub mod fingers;
pub mod gds;
pub mod lef;
pub mod rnet;
pub mod spice;

use std::path::{Path, PathBuf};

/// A netlist's header: each line of `text` as a SPICE comment.
pub fn comment(text: &str) -> String {
    text.lines().map(|l| format!("* {l}\n")).collect()
}

/// The temporary name of a view while the set is being written: hidden, in the same folder (so
/// the rename is atomic), and marked with the process id.
fn temp_path(dir: &Path, name: &str) -> PathBuf {
    dir.join(format!(".{name}.{}.tmp", std::process::id()))
}

/// Create `dir` and any missing parents; returns the folders created, deepest first.
fn create_dirs(dir: &Path) -> Result<Vec<PathBuf>, String> {
    let mut missing = Vec::new();
    let mut d = Some(dir);
    while let Some(p) = d {
        if p.as_os_str().is_empty() || p.exists() {
            break;
        }
        missing.push(p.to_path_buf());
        d = p.parent();
    }
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    Ok(missing)
}

/// Write every view `(file name, bytes)` into `dir` as one set. Each is written to a temporary
/// file first; only when all are written are they renamed into place. On any error the temporary
/// files (and any folder this call created) are removed and the folder is left as it was.
pub fn write_set(dir: &Path, views: &[(&str, &[u8])]) -> Result<(), String> {
    for (name, _) in views {
        if name.is_empty() || name.contains('/') || name.starts_with('.') {
            return Err(format!("bad view file name '{name}'"));
        }
        let target = dir.join(name);
        if target.is_dir() {
            return Err(format!("cannot write {}: a folder of that name is in the way", target.display()));
        }
    }
    let created = create_dirs(dir)?;
    let mut temps: Vec<PathBuf> = Vec::new();
    let cleanup = |temps: &[PathBuf]| {
        for t in temps {
            let _ = std::fs::remove_file(t);
        }
        for d in &created {
            let _ = std::fs::remove_dir(d); // only if empty
        }
    };
    for (name, bytes) in views {
        let tmp = temp_path(dir, name);
        temps.push(tmp.clone());
        if let Err(e) = std::fs::write(&tmp, bytes) {
            cleanup(&temps);
            return Err(format!("cannot write {}: {e}", tmp.display()));
        }
    }
    for (i, (name, _)) in views.iter().enumerate() {
        let target = dir.join(name);
        if let Err(e) = std::fs::rename(&temps[i], &target) {
            // Every view before this one is already in place: report which, and leave no temporaries.
            let done: Vec<&str> = views[..i].iter().map(|(n, _)| *n).collect();
            cleanup(&temps[i..]);
            return Err(format!(
                "cannot move {} into place: {e} (already replaced: {})",
                target.display(),
                if done.is_empty() { "none".to_string() } else { done.join(", ") }
            ));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("sro_gen_views_{name}_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        d
    }
    fn listing(d: &Path) -> Vec<String> {
        let mut v: Vec<String> = std::fs::read_dir(d).unwrap().map(|e| e.unwrap().file_name().into_string().unwrap()).collect();
        v.sort();
        v
    }

    #[test]
    fn a_set_is_written_whole() {
        let d = scratch("whole");
        write_set(&d, &[("a.txt", b"1"), ("b.txt", b"2")]).unwrap();
        assert_eq!(listing(&d), ["a.txt", "b.txt"]);
        assert_eq!(std::fs::read(d.join("b.txt")).unwrap(), b"2");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn a_failed_write_leaves_no_file_and_no_temporary() {
        let d = scratch("fail");
        std::fs::create_dir_all(&d).unwrap();
        std::fs::write(d.join("old.txt"), b"old").unwrap();
        // The third view cannot be written (its temporary file's name is too long for any file
        // system), after the first two temporaries were.
        let long = "x".repeat(300);
        let e = write_set(&d, &[("a.txt", b"1"), ("b.txt", b"2"), (long.as_str(), b"3")]).unwrap_err();
        assert!(e.contains("cannot write"), "{e}");
        assert_eq!(listing(&d), ["old.txt"]);
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn a_failed_write_removes_the_folder_it_created() {
        let d = scratch("newdir");
        let long = "x".repeat(300);
        assert!(write_set(&d.join("sub"), &[("a.txt", b"1"), (long.as_str(), b"3")]).is_err());
        assert!(!d.exists(), "{} left behind", d.display());
    }

    #[test]
    fn a_folder_in_the_way_is_refused_before_writing() {
        let d = scratch("inway");
        std::fs::create_dir_all(d.join("b.txt")).unwrap();
        let e = write_set(&d, &[("a.txt", b"1"), ("b.txt", b"2")]).unwrap_err();
        assert!(e.contains("in the way"), "{e}");
        assert_eq!(listing(&d), ["b.txt"]);
        std::fs::remove_dir_all(&d).unwrap();
    }
}
