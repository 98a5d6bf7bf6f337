// Yosys JSON netlists

use super::gates::{HIGH, Instance, LOW, Netlist};
use anyhow::{Context, Result, bail};
use serde::de::{self, MapAccess, Visitor};
use serde::{Deserialize, Deserializer};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::marker::PhantomData;
use std::path::Path;

/// Reads the netlist that yosys/map_adder.tcl writes with write_json.
pub fn read_json(path: &Path) -> Result<Netlist> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading netlist {}", path.display()))?;
    parse_json(&text).with_context(|| format!("parsing netlist {}", path.display()))
}

/// Builds the netlist of the one module of a Yosys JSON text.
///
/// Inputs and outputs keep the order of the ports in the file, each bus from the bit written first in its range.
/// Instances are listed by name, the order in which Yosys writes them. A bit carried by several names is named
/// after the first input that carries it, else the first output, else the first other net by name, and the bits
/// "0" and "1" become `LOW` and `HIGH`.
pub fn parse_json(text: &str) -> Result<Netlist> {
    let design: Design = serde_json::from_str(text)?;
    let mut modules = design.modules.0;
    if modules.is_empty() {
        bail!("the netlist holds no module");
    }
    if modules.len() > 1 {
        let names: Vec<&str> = modules.iter().map(|(name, _)| name.as_str()).collect();
        bail!("the netlist holds {} modules ({}), but exactly one is expected", modules.len(), names.join(", "));
    }
    let (module, body) = modules.remove(0);

    // Rank the names, inputs then outputs in port order, then the other nets by name
    let (mut inputs, mut outputs) = (Vec::new(), Vec::new());
    for (name, port) in &body.ports.0 {
        match port.direction.as_deref() {
            Some("input") => inputs.push((name, port)),
            Some("output") => outputs.push((name, port)),
            other => bail!("port {name} of module {module} has direction {}, only input and output are supported", other.unwrap_or("none")),
        }
    }
    let ports: BTreeSet<&String> = body.ports.0.iter().map(|(name, _)| name).collect();
    let mut others: Vec<(&String, &Wire)> = body.netnames.0.iter().filter(|(name, _)| !ports.contains(name)).map(|(name, wire)| (name, wire)).collect();
    others.sort_by(|a, b| a.0.cmp(b.0));
    let ranked: Vec<(&String, &Wire)> = inputs.iter().chain(&outputs).chain(&others).copied().collect();

    // Name each bit after the first name that carries it
    let mut carried: BTreeMap<u64, String> = BTreeMap::new();
    for (name, wire) in &ranked {
        if wire.hide_name != 0 {
            bail!("net {name} of module {module} has a private Yosys name, which OpenSTA does not report");
        }
        for (bit_name, bit) in wire.named_bits(name) {
            if let Bit::Id(id) = bit {
                carried.entry(*id).or_insert(bit_name);
            }
        }
    }
    let resolve = |bit: &Bit| -> Result<String> {
        match bit {
            Bit::Id(id) => carried.get(id).cloned().with_context(|| format!("bit {id} is carried by no port or net name")),
            Bit::Constant(value) if value == "0" => Ok(LOW.to_string()),
            Bit::Constant(value) if value == "1" => Ok(HIGH.to_string()),
            Bit::Constant(value) => bail!("constant {value} is not supported, only 0 and 1"),
        }
    };
    let mut nets = BTreeMap::new();
    for (name, wire) in &ranked {
        for (bit_name, bit) in wire.named_bits(name) {
            let net = resolve(bit).with_context(|| format!("net {bit_name} of module {module}"))?;
            nets.insert(bit_name, net);
        }
    }

    // Resolve the pins of each cell
    let mut cells: Vec<&(String, Cell)> = body.cells.0.iter().collect();
    cells.sort_by(|a, b| a.0.cmp(&b.0));
    let mut instances = Vec::new();
    for (name, cell) in cells {
        let kind = cell.kind.clone().with_context(|| format!("cell {name} of module {module} has no type"))?;
        if cell.hide_name != 0 {
            bail!("cell {name} of module {module} has a private Yosys name, which OpenSTA does not report");
        }
        let mut pins = BTreeMap::new();
        for (pin, bits) in &cell.connections.0 {
            let bit = match bits.as_slice() {
                [] => continue,
                [bit] => bit,
                _ => bail!("pin {pin} of cell {name} takes one bit, but its connection has {}", bits.len()),
            };
            pins.insert(pin.clone(), resolve(bit).with_context(|| format!("pin {pin} of cell {name}"))?);
        }
        instances.push(Instance { name: name.clone(), cell: kind, pins });
    }

    let expand = |ports: &[(&String, &Wire)]| ports.iter().flat_map(|(name, port)| port.named_bits(name).into_iter().map(|(bit_name, _)| bit_name)).collect();
    Ok(Netlist { inputs: expand(&inputs), outputs: expand(&outputs), module, nets, instances })
}

// File structure

#[derive(Deserialize)]
struct Design {
    modules: Entries<Module>,
}

#[derive(Deserialize)]
struct Module {
    #[serde(default)]
    ports: Entries<Wire>,
    #[serde(default)]
    cells: Entries<Cell>,
    #[serde(default)]
    netnames: Entries<Wire>,
}

/// A port or a net name. Bit k of `bits` is index `offset + k`, or counts down from the top with `upto`.
#[derive(Deserialize)]
struct Wire {
    direction: Option<String>,
    bits: Vec<Bit>,
    #[serde(default)]
    offset: i64,
    #[serde(default)]
    upto: u8,
    #[serde(default)]
    hide_name: u8,
}

impl Wire {
    /// Name of each bit and the bit, from the bit written first in the range.
    fn named_bits(&self, name: &str) -> Vec<(String, &Bit)> {
        let width = self.bits.len() as i64;
        if width == 1 && self.offset == 0 {
            return vec![(name.to_string(), &self.bits[0])];
        }
        let index = |k: i64| if self.upto != 0 { self.offset + width - 1 - k } else { self.offset + k };
        (0..width).rev().map(|k| (format!("{name}[{}]", index(k)), &self.bits[k as usize])).collect()
    }
}

#[derive(Deserialize)]
struct Cell {
    #[serde(rename = "type")]
    kind: Option<String>,
    #[serde(default)]
    hide_name: u8,
    #[serde(default)]
    connections: Entries<Vec<Bit>>,
}

/// A signal bit, numbered, or a constant "0", "1", "x" or "z".
#[derive(Deserialize)]
#[serde(untagged, expecting = "expected a bit number or a constant \"0\", \"1\", \"x\" or \"z\"")]
enum Bit {
    Id(u64),
    Constant(String),
}

/// Members of a JSON object in the order written, each name once.
///
/// The port order is taken from the order of the members, because Yosys JSON has no other record of it. Cells and
/// other nets are sorted by name, so nothing else depends on the order.
struct Entries<T>(Vec<(String, T)>);

impl<T> Default for Entries<T> {
    fn default() -> Self {
        Entries(Vec::new())
    }
}

impl<'de, T: Deserialize<'de>> Deserialize<'de> for Entries<T> {
    fn deserialize<D: Deserializer<'de>>(deserializer: D) -> std::result::Result<Self, D::Error> {
        struct Members<T>(PhantomData<T>);

        impl<'de, T: Deserialize<'de>> Visitor<'de> for Members<T> {
            type Value = Entries<T>;

            fn expecting(&self, f: &mut fmt::Formatter) -> fmt::Result {
                f.write_str("an object")
            }

            fn visit_map<A: MapAccess<'de>>(self, mut map: A) -> std::result::Result<Entries<T>, A::Error> {
                let mut seen = BTreeSet::new();
                let mut entries = Vec::new();
                while let Some(name) = map.next_key::<String>()? {
                    if !seen.insert(name.clone()) {
                        return Err(de::Error::custom(format!("{name} is given twice")));
                    }
                    entries.push((name, map.next_value()?));
                }
                Ok(Entries(entries))
            }
        }

        deserializer.deserialize_map(Members(PhantomData))
    }
}
