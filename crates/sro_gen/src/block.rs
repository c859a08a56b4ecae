//! A block's declaration, `blocks/<name>/block.toml`: the one list of the block's ports (in the
//! subckt's order, each with its LEF direction and use), its top cell, whether it is built, and
//! its digital code bus. The generator reads the fields below and ignores every other table
//! (the benches, measures, corner sets and screening view are the flow's).
//!
//! Fields read:
//! * `name`, `top` (the top cell), `status` ("built" or "not built"): strings;
//! * `ports`: an array of tables `{ name, direction, use, what }` with direction one of input,
//!   output, inout, feedthru and use one of signal, analog, power, ground, clock;
//! * `[code]` (optional: a block without a code bus has none): `bus` (the ports are
//!   `<bus>0`..`<bus><bits-1>`, bit 0 the LSB), `bits`, `mid` (the untrimmed code, below
//!   2^bits) and `param` (the bench parameter that sets the code).
//!
//! A missing field, a field of the wrong type, an unknown direction, use or status, and a port
//! declared twice are refused with the declaration's path in the message.

use crate::cells::Pin;
use crate::circuit::Circuit;
use lef21::{LefPinDirection, LefPinUse};
use std::path::{Path, PathBuf};
use toml::{Table, Value};

/// The declaration's file name in a block's folder.
pub const DECLARATION: &str = "block.toml";

/// One port of the block, as declared.
#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: LefPinDirection,
    pub use_: LefPinUse,
    /// What the port carries (the declaration's words; not written into any view).
    pub what: String,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Status {
    Built,
    NotBuilt,
}

/// The block's digital code bus.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Code {
    /// Port name stem: bit k is port `<bus><k>`.
    pub bus: String,
    pub bits: usize,
    /// The untrimmed code.
    pub mid: u64,
    /// The bench parameter that sets the code.
    pub param: String,
}

impl Code {
    /// The ports of the bus, bit 0 first.
    pub fn ports(&self) -> Vec<String> {
        (0..self.bits).map(|k| format!("{}{k}", self.bus)).collect()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub name: String,
    pub status: Status,
    pub top: String,
    /// In the subckt's order.
    pub ports: Vec<Port>,
    pub code: Option<Code>,
    /// The declaration it was read from.
    pub path: PathBuf,
}

/// The LEF direction of a declared `direction`.
pub fn direction(word: &str) -> Option<LefPinDirection> {
    Some(match word {
        "input" => LefPinDirection::Input,
        "output" => LefPinDirection::Output { tristate: false },
        "inout" => LefPinDirection::Inout,
        "feedthru" => LefPinDirection::FeedThru,
        _ => return None,
    })
}
const DIRECTIONS: &str = "input, output, inout, feedthru";

/// The LEF use of a declared `use`.
pub fn pin_use(word: &str) -> Option<LefPinUse> {
    Some(match word {
        "signal" => LefPinUse::Signal,
        "analog" => LefPinUse::Analog,
        "power" => LefPinUse::Power,
        "ground" => LefPinUse::Ground,
        "clock" => LefPinUse::Clock,
        _ => return None,
    })
}
const USES: &str = "signal, analog, power, ground, clock";

fn field<'a>(t: &'a Table, key: &str, at: &str) -> Result<&'a Value, String> {
    t.get(key).ok_or_else(|| format!("{at}: missing field `{key}`"))
}

fn string(t: &Table, key: &str, at: &str) -> Result<String, String> {
    match field(t, key, at)? {
        Value::String(s) => Ok(s.clone()),
        v => Err(format!("{at}: field `{key}` must be a string, not {}", v.type_str())),
    }
}

/// A non-negative integer field.
fn count(t: &Table, key: &str, at: &str) -> Result<u64, String> {
    match field(t, key, at)? {
        Value::Integer(n) if *n >= 0 => Ok(*n as u64),
        Value::Integer(n) => Err(format!("{at}: field `{key}` must not be negative ({n})")),
        v => Err(format!("{at}: field `{key}` must be an integer, not {}", v.type_str())),
    }
}

/// A name that goes into the netlists as it stands: not empty, no white space.
fn net_name(s: &str, what: &str, at: &str) -> Result<(), String> {
    if s.is_empty() || s.chars().any(char::is_whitespace) {
        return Err(format!("{at}: {what} '{s}' must be a non-empty name without spaces"));
    }
    Ok(())
}

fn port(v: &Value, i: usize, at: &str) -> Result<Port, String> {
    let Value::Table(t) = v else {
        return Err(format!("{at}: ports[{i}] must be a table {{ name, direction, use, what }}, not {}", v.type_str()));
    };
    let here = format!("{at}: ports[{i}]");
    let name = string(t, "name", &here)?;
    net_name(&name, "port name", &here)?;
    let here = format!("{at}: port {name}");
    let dir = string(t, "direction", &here)?;
    let direction = direction(&dir).ok_or_else(|| format!("{here}: unknown direction '{dir}' (known: {DIRECTIONS})"))?;
    let u = string(t, "use", &here)?;
    let use_ = pin_use(&u).ok_or_else(|| format!("{here}: unknown use '{u}' (known: {USES})"))?;
    let what = string(t, "what", &here)?;
    Ok(Port { name, direction, use_, what })
}

fn code(t: &Table, at: &str) -> Result<Code, String> {
    let here = format!("{at}: [code]");
    let bus = string(t, "bus", &here)?;
    net_name(&bus, "bus", &here)?;
    let bits = count(t, "bits", &here)?;
    if !(1..=32).contains(&bits) {
        return Err(format!("{here}: bits = {bits} is outside 1..32"));
    }
    let mid = count(t, "mid", &here)?;
    if mid >= 1u64 << bits {
        return Err(format!("{here}: mid = {mid} is not a {bits}-bit code (0..{})", (1u64 << bits) - 1));
    }
    let param = string(t, "param", &here)?;
    net_name(&param, "param", &here)?;
    Ok(Code { bus, bits: bits as usize, mid, param })
}

impl Block {
    /// Read and check the declaration at `path`.
    pub fn load(path: &Path) -> Result<Block, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Block::parse(&text, path)
    }

    /// Check a declaration's text; `path` is where it came from (for the messages and `path`).
    pub fn parse(text: &str, path: &Path) -> Result<Block, String> {
        let at = path.display().to_string();
        let t: Table = text.parse().map_err(|e: toml::de::Error| format!("{at}: not a valid declaration: {}", e.to_string().trim_end()))?;
        let name = string(&t, "name", &at)?;
        net_name(&name, "name", &at)?;
        let status = match string(&t, "status", &at)?.as_str() {
            "built" => Status::Built,
            "not built" => Status::NotBuilt,
            s => return Err(format!("{at}: unknown status '{s}' (known: \"built\", \"not built\")")),
        };
        let top = string(&t, "top", &at)?;
        net_name(&top, "top cell", &at)?;
        let ports = match field(&t, "ports", &at)? {
            Value::Array(a) => a.iter().enumerate().map(|(i, v)| port(v, i, &at)).collect::<Result<Vec<_>, _>>()?,
            v => return Err(format!("{at}: field `ports` must be an array of tables, not {}", v.type_str())),
        };
        for (i, p) in ports.iter().enumerate() {
            if let Some(j) = ports[..i].iter().position(|q| q.name == p.name) {
                return Err(format!("{at}: port {} is declared twice (ports[{j}] and ports[{i}])", p.name));
            }
        }
        let code = match t.get("code") {
            None => None,
            Some(Value::Table(c)) => Some(code(c, &at)?),
            Some(v) => return Err(format!("{at}: `code` must be a table, not {}", v.type_str())),
        };
        Ok(Block { name, status, top, ports, code, path: path.to_path_buf() })
    }

    /// The port names, in the subckt's order.
    pub fn port_names(&self) -> Vec<String> {
        self.ports.iter().map(|p| p.name.clone()).collect()
    }

    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|p| p.name == name)
    }
}

/// The checks of a generated block against its declaration: the one list of ports is the
/// declaration's, so the circuit and the layout must agree with it.
impl Block {
    /// The code bus as the top cell draws it (`bits` bits): declared, of that width, and each of
    /// its ports declared.
    pub fn check_code(&self, bits: usize) -> Result<&Code, String> {
        let at = self.path.display();
        let c = self.code.as_ref().ok_or_else(|| format!("{at}: no [code] table, but the top cell {} has a {bits}-bit code bus", self.top))?;
        if c.bits != bits {
            return Err(format!("{at}: [code] bits = {}, but the top cell {} has a {bits}-bit code bus", c.bits, self.top));
        }
        for p in c.ports() {
            if self.port(&p).is_none() {
                return Err(format!("{at}: code bit {p} of bus {} is not a declared port", c.bus));
            }
        }
        Ok(c)
    }

    /// Every declared port is a net of the circuit (of a device or a placed circuit), and the
    /// circuit's ports are the declared ones in their order.
    pub fn check_circuit(&self, c: &Circuit) -> Result<(), String> {
        self.check_circuit_but(c, &[])
    }

    /// [`Block::check_circuit`], except that the ports in `bare` must be no device's net: a net
    /// that is only drawn metal (the primitives' n-well tap rings), whose pin LVS still compares.
    pub fn check_circuit_but(&self, c: &Circuit, bare: &[String]) -> Result<(), String> {
        let at = self.path.display();
        for p in &self.ports {
            let used = c.devices.iter().any(|d| d.nets.contains(&p.name)) || c.instances.iter().any(|i| i.nets.contains(&p.name));
            if bare.contains(&p.name) {
                if used {
                    return Err(format!("{at}: port {} was to carry no device, but it is a net of the circuit of {}", p.name, c.name));
                }
                continue;
            }
            if !used {
                return Err(format!("{at}: port {} is not a net of the circuit of {}", p.name, c.name));
            }
        }
        if c.ports != self.port_names() {
            return Err(format!("{at}: the circuit's ports ({}) are not the declared ones", c.ports.join(" ")));
        }
        Ok(())
    }

    /// The layout `view` has exactly one pin per declared port and no pin that is not declared.
    pub fn check_pins(&self, pins: &[Pin], view: &str) -> Result<(), String> {
        let at = self.path.display();
        for p in pins {
            if self.port(&p.name).is_none() {
                return Err(format!("{at}: the layout ({view}) has a pin {} that is not a declared port", p.name));
            }
        }
        for p in &self.ports {
            match pins.iter().filter(|q| q.name == p.name).count() {
                1 => {}
                0 => return Err(format!("{at}: declared port {} has no pin in the layout ({view})", p.name)),
                n => return Err(format!("{at}: declared port {} has {n} pins in the layout ({view})", p.name)),
            }
        }
        Ok(())
    }
}

/// Where `--block NAME` is declared. A NAME with a '/' is the block's folder (relative to `cwd`
/// unless absolute). Otherwise `blocks/NAME/block.toml` under `cwd`, else under the repository
/// that holds the generator: `exe` is `<root>/target/<profile>/sro-gen`.
pub fn resolve(name: &str, cwd: &Path, exe: Option<&Path>) -> Result<PathBuf, String> {
    if name.contains('/') {
        let decl = cwd.join(name).join(DECLARATION);
        return if decl.is_file() {
            Ok(decl)
        } else {
            Err(format!("unknown block '{name}': no {}", decl.display()))
        };
    }
    if name.is_empty() || name == "." || name == ".." {
        return Err(format!("bad block name '{name}'"));
    }
    let rel = Path::new("blocks").join(name).join(DECLARATION);
    let mut looked = Vec::new();
    let roots = [Some(cwd), exe.and_then(|e| e.ancestors().nth(3))];
    for root in roots.into_iter().flatten() {
        let decl = root.join(&rel);
        if decl.is_file() {
            return Ok(decl);
        }
        looked.push(root.display().to_string());
    }
    Err(format!("unknown block '{name}': no {} under {}", rel.display(), looked.join(" or ")))
}

/// The repository's own declaration of sro_core, for the tests.
#[cfg(test)]
pub fn sro_core() -> Block {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../blocks/sro_core").join(DECLARATION);
    Block::load(&path).unwrap()
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
name = "blk"
status = "built"
top = "blk_top"
other = [1, 2]
ports = [
  { name = "VDD", direction = "inout", use = "power", what = "supply" },
  { name = "o", direction = "output", use = "analog", what = "out" },
  { name = "c0", direction = "input", use = "signal", what = "bit 0" },
  { name = "c1", direction = "input", use = "clock", what = "bit 1" },
]
[code]
bus = "c"
bits = 2
mid = 2
param = "code"
[benches]
x = "ignored"
"#;

    fn parse(text: &str) -> Result<Block, String> {
        Block::parse(text, Path::new("t/block.toml"))
    }

    /// GOOD with `from` replaced by `to` (which must occur).
    fn edited(from: &str, to: &str) -> String {
        assert!(GOOD.contains(from), "{from}");
        GOOD.replacen(from, to, 1)
    }

    fn refused(text: &str, words: &[&str]) {
        let e = parse(text).unwrap_err();
        assert!(e.starts_with("t/block.toml: "), "{e}");
        for w in words {
            assert!(e.contains(w), "'{e}' lacks '{w}'");
        }
    }

    #[test]
    fn a_good_declaration_is_read() {
        let b = parse(GOOD).unwrap();
        assert_eq!((b.name.as_str(), b.status, b.top.as_str()), ("blk", Status::Built, "blk_top"));
        assert_eq!(b.port_names(), ["VDD", "o", "c0", "c1"]);
        assert_eq!(b.ports[0].direction, LefPinDirection::Inout);
        assert_eq!(b.ports[0].use_, LefPinUse::Power);
        assert_eq!(b.ports[1].direction, LefPinDirection::Output { tristate: false });
        assert_eq!(b.ports[1].use_, LefPinUse::Analog);
        assert_eq!(b.ports[3].use_, LefPinUse::Clock);
        assert_eq!(b.port("c0").unwrap().what, "bit 0");
        let c = b.code.unwrap();
        assert_eq!(c, Code { bus: "c".into(), bits: 2, mid: 2, param: "code".into() });
        assert_eq!(c.ports(), ["c0", "c1"]);
        assert_eq!(parse(&edited("\"built\"", "\"not built\"")).unwrap().status, Status::NotBuilt);
        // A block without a code bus.
        let end = GOOD.find("[code]").unwrap();
        assert_eq!(parse(&GOOD[..end]).unwrap().code, None);
    }

    #[test]
    fn the_repository_declaration_of_sro_core_is_read() {
        let b = sro_core();
        assert_eq!((b.name.as_str(), b.top.as_str(), b.status), ("sro_core", "sro_core", Status::Built));
        assert_eq!(b.ports.first().unwrap().name, "VDD");
        assert_eq!(b.code.as_ref().unwrap().bus, "trim");
    }

    #[test]
    fn each_missing_field_is_refused() {
        for key in ["name", "status", "top"] {
            let line = GOOD.lines().find(|l| l.starts_with(&format!("{key} = "))).unwrap();
            refused(&edited(line, ""), &["missing field", &format!("`{key}`")]);
        }
        let (a, b) = (GOOD.find("ports = [").unwrap(), GOOD.find("]\n[code]").unwrap());
        refused(&GOOD.replacen(&GOOD[a..b + 2], "", 1), &["missing field `ports`"]);
        refused(&edited("name = \"VDD\", ", ""), &["ports[0]", "missing field `name`"]);
        refused(&edited("direction = \"output\", ", ""), &["port o", "missing field `direction`"]);
        refused(&edited("use = \"signal\", ", ""), &["port c0", "missing field `use`"]);
        refused(&edited(", what = \"supply\"", ""), &["port VDD", "missing field `what`"]);
        for key in ["bus", "bits", "mid", "param"] {
            let line = GOOD.lines().find(|l| l.starts_with(&format!("{key} = "))).unwrap();
            refused(&edited(line, ""), &["[code]", &format!("missing field `{key}`")]);
        }
    }

    #[test]
    fn unknown_words_and_wrong_types_are_refused() {
        refused(&edited("\"output\"", "\"out\""), &["port o", "unknown direction 'out'", "input, output, inout"]);
        refused(&edited("\"analog\"", "\"analogue\""), &["port o", "unknown use 'analogue'", "signal, analog, power, ground"]);
        refused(&edited("\"built\"", "\"half built\""), &["unknown status 'half built'"]);
        refused(&edited("top = \"blk_top\"", "top = 3"), &["`top` must be a string"]);
        refused(&edited("bits = 2", "bits = \"2\""), &["`bits` must be an integer"]);
        refused(&edited("mid = 2", "mid = 4"), &["mid = 4", "2-bit"]);
        refused(&edited("name = \"o\"", "name = \"o x\""), &["ports[1]", "'o x'"]);
        refused("name = ", &["not a valid declaration"]);
    }

    #[test]
    fn a_duplicated_port_is_refused() {
        refused(&edited("name = \"c1\"", "name = \"o\""), &["port o is declared twice", "ports[1]", "ports[3]"]);
    }

    fn scratch(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("sro_gen_block_{name}_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    #[test]
    fn a_block_is_found_by_folder_under_the_current_folder_or_beside_the_generator() {
        let d = scratch("resolve");
        let (work, repo) = (d.join("work"), d.join("repo"));
        for root in [&work, &repo] {
            std::fs::create_dir_all(root.join("blocks/a")).unwrap();
            std::fs::write(root.join("blocks/a/block.toml"), GOOD).unwrap();
        }
        std::fs::create_dir_all(repo.join("blocks/b")).unwrap();
        std::fs::write(repo.join("blocks/b/block.toml"), GOOD).unwrap();
        let exe = repo.join("target/release/sro-gen");
        // The current folder first, then the generator's repository.
        assert_eq!(resolve("a", &work, Some(&exe)).unwrap(), work.join("blocks/a/block.toml"));
        assert_eq!(resolve("b", &work, Some(&exe)).unwrap(), repo.join("blocks/b/block.toml"));
        // A name with '/' is a folder, relative to the current folder or absolute.
        assert_eq!(resolve("blocks/a/", &work, Some(&exe)).unwrap(), work.join("blocks/a/").join(DECLARATION));
        let abs = repo.join("blocks/b");
        assert_eq!(resolve(abs.to_str().unwrap(), &work, None).unwrap(), abs.join(DECLARATION));
        // Unknown names.
        let e = resolve("c", &work, Some(&exe)).unwrap_err();
        assert!(e.contains("unknown block 'c'") && e.contains(work.to_str().unwrap()) && e.contains(repo.to_str().unwrap()), "{e}");
        assert!(resolve("b", &work, None).unwrap_err().contains("unknown block 'b'"));
        assert!(resolve("./blocks/c", &work, Some(&exe)).unwrap_err().contains("unknown block"));
        assert!(resolve("..", &work, Some(&exe)).is_err());
        std::fs::remove_dir_all(&d).unwrap();
    }
}
