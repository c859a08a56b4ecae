//! Cells of the SRO core: the spiral inductor, the negative-gm pair (cross-coupled pair, tail,
//! mirror and input pair in one guard ring), the tank capacitors, and the core that places and
//! wires them. Each cell is a function of the circuit description and the technology.

pub mod core;
pub mod inductor;
pub mod inductor_sym;
pub mod pair;
pub mod primitives;
pub mod spiral_model;
pub mod trim;

use sg13g2_tech::draw::{self, Metal};
use sg13g2_tech::{Layout, Rect, Tech};

/// A block pin: a rectangle on a metal, labelled for LVS with its net's name. Its direction and
/// use are the block's declaration's (see views::lef), not the drawing's.
#[derive(Debug, Clone)]
pub struct Pin {
    pub name: String,
    pub metal: Metal,
    pub rect: Rect,
}

impl Pin {
    pub fn new(name: &str, metal: Metal, rect: Rect) -> Pin {
        Pin { name: name.to_string(), metal, rect }
    }
    /// Draw the pin shape and its net-name text.
    pub fn draw(&self, t: &Tech, l: &mut Layout) {
        draw::pin(t, l, self.metal, self.rect, &self.name);
    }
}

/// A drawn shape that names its net (a track of a net that has no pin): the parasitic estimate
/// (views::estimate) names every connected piece of metal from these and the pins.
#[derive(Debug, Clone)]
pub struct NetMark {
    pub net: String,
    pub metal: Metal,
    pub rect: Rect,
}

/// Where a drawn MOSFET meets the wiring: its Activ, its source/drain Metal1 strips (column j,
/// left to right) and its gate Metal1 bar, in the cell's coordinates.
#[derive(Debug, Clone)]
pub struct DeviceMark {
    pub device: String,
    pub active: Rect,
    pub columns: Vec<Rect>,
    pub gate: Rect,
}

/// What the parasitic estimate needs to know about a drawing beyond its shapes and pins.
#[derive(Debug, Clone, Default)]
pub struct Marks {
    pub nets: Vec<NetMark>,
    pub devices: Vec<DeviceMark>,
}
