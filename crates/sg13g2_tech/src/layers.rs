//! GDS layer numbers by name ("Metal1.drawing", "IND.pin"), read from the kit's layer properties (.lyp).

use crate::kit::{read, Kit, KitError, KitResult};
use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

#[derive(Debug, Clone)]
pub struct Layers {
    by_name: BTreeMap<String, GdsLayer>,
}

impl Layers {
    pub fn load(kit: &Kit) -> KitResult<Layers> {
        let path = kit.layer_props();
        let text = read(&path)?;
        let by_name = parse_lyp(&text);
        if by_name.is_empty() {
            return Err(KitError(format!("{} lists no layers", path.display())));
        }
        Ok(Layers { by_name })
    }

    /// Layer by "Name.purpose". Panics with a nokit message if the kit lacks it.
    pub fn get(&self, name: &str) -> GdsLayer {
        match self.by_name.get(name) {
            Some(l) => *l,
            None => panic!("nokit: layer {name} is not in the kit's layer properties"),
        }
    }

    pub fn try_get(&self, name: &str) -> Option<GdsLayer> {
        self.by_name.get(name).copied()
    }

    pub fn name_of(&self, l: GdsLayer) -> Option<&str> {
        self.by_name.iter().find(|(_, v)| **v == l).map(|(k, _)| k.as_str())
    }
}

/// Pull <name>X</name> and <source>L/D@1</source> pairs out of each <properties> block.
fn parse_lyp(text: &str) -> BTreeMap<String, GdsLayer> {
    let mut out = BTreeMap::new();
    for block in text.split("<properties>").skip(1) {
        let block = block.split("</properties>").next().unwrap_or("");
        let (Some(name), Some(source)) = (tag(block, "name"), tag(block, "source")) else { continue };
        let ld = source.split('@').next().unwrap_or("");
        let mut it = ld.split('/');
        let (Some(l), Some(d)) = (it.next(), it.next()) else { continue };
        if let (Ok(layer), Ok(datatype)) = (l.trim().parse(), d.trim().parse()) {
            out.entry(name.trim().to_string()).or_insert(GdsLayer { layer, datatype });
        }
    }
    out
}

fn tag<'a>(block: &'a str, name: &str) -> Option<&'a str> {
    let open = format!("<{name}>");
    let close = format!("</{name}>");
    let start = block.find(&open)? + open.len();
    let end = block[start..].find(&close)? + start;
    Some(&block[start..end])
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn parses_properties_blocks() {
        let t = "<properties><name>Metal1.drawing</name><source>8/0@1</source></properties>\
                 <properties><name>IND.pin</name><source>27/2@1</source></properties>";
        let m = parse_lyp(t);
        assert_eq!(m["Metal1.drawing"], GdsLayer { layer: 8, datatype: 0 });
        assert_eq!(m["IND.pin"], GdsLayer { layer: 27, datatype: 2 });
    }
}
