//! SPICE subcircuits with the kit's device names and parameters.

use sky130::Device;
use std::fmt::{self, Write};
use units::Net;

/// One device of a subcircuit, its terminals in the order of the kit's model.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub device: Device,
    pub nets: Vec<Net>,
}

/// An instance of another subcircuit, its nets in the order of that subcircuit's ports.
#[derive(Clone, Debug, PartialEq)]
pub struct CellInstance {
    pub name: String,
    pub cell: String,
    pub port_count: usize,
    pub nets: Vec<Net>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<Net>,
    pub instances: Vec<Instance>,
    pub cells: Vec<CellInstance>,
    /// Ports that may reach no device: a well's or the substrate's tie, or a port of a
    /// skeleton whose blocks are not drawn yet.
    pub ties: Vec<Net>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum NetlistError {
    WrongTerminalCount { instance: String, expected: usize, got: usize },
    DuplicateInstance { instance: String },
    UnusedPort { port: String },
}

impl fmt::Display for NetlistError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            NetlistError::WrongTerminalCount { instance, expected, got } => {
                write!(f, "instance {instance} has {got} nets for {expected} terminals")
            }
            NetlistError::DuplicateInstance { instance } => write!(f, "instance name {instance} is used twice"),
            NetlistError::UnusedPort { port } => write!(f, "port {port} reaches no device"),
        }
    }
}

impl std::error::Error for NetlistError {}

impl Subckt {
    pub fn new(name: &str, ports: Vec<Net>) -> Subckt {
        Subckt { name: name.to_string(), ports, instances: Vec::new(), cells: Vec::new(), ties: Vec::new() }
    }

    pub fn add(&mut self, name: &str, device: Device, nets: &[&Net]) {
        self.instances.push(Instance {
            name: name.to_string(),
            device,
            nets: nets.iter().map(|n| (*n).clone()).collect(),
        });
    }

    /// An instance of `cell`, with one net for each of its ports.
    pub fn add_cell(&mut self, name: &str, cell: &Subckt, nets: &[&Net]) {
        self.cells.push(CellInstance {
            name: name.to_string(),
            cell: cell.name.clone(),
            port_count: cell.ports.len(),
            nets: nets.iter().map(|n| (*n).clone()).collect(),
        });
    }

    /// Every instance has one net per terminal or port, names are unique and every port but the
    /// ties is used.
    pub fn check(&self) -> Result<(), NetlistError> {
        let mut seen = std::collections::HashSet::new();
        let counts = self
            .instances
            .iter()
            .map(|i| (&i.name, i.device.kind().terminals().len(), i.nets.len()))
            .chain(self.cells.iter().map(|c| (&c.name, c.port_count, c.nets.len())));
        for (name, expected, got) in counts {
            if got != expected {
                return Err(NetlistError::WrongTerminalCount { instance: name.clone(), expected, got });
            }
            if !seen.insert(name.to_lowercase()) {
                return Err(NetlistError::DuplicateInstance { instance: name.clone() });
            }
        }
        for p in self.ports.iter().filter(|p| !self.ties.contains(p)) {
            let used = self.instances.iter().any(|i| i.nets.contains(p)) || self.cells.iter().any(|c| c.nets.contains(p));
            if !used {
                return Err(NetlistError::UnusedPort { port: p.to_string() });
            }
        }
        Ok(())
    }

    /// Total multiplier of the instances of each model, for tests.
    pub fn device_count(&self, kind: sky130::DeviceKind) -> u32 {
        self.instances.iter().filter(|i| i.device.kind() == kind).map(|i| i.device.multiplier().get()).sum()
    }

    pub fn to_spice(&self) -> Result<String, NetlistError> {
        self.check()?;
        let mut s = String::new();
        let ports: Vec<&str> = self.ports.iter().map(|p| p.as_str()).collect();
        writeln!(s, ".subckt {} {}", self.name, ports.join(" ")).unwrap();
        for i in &self.instances {
            let nets: Vec<&str> = i.nets.iter().map(|n| n.as_str()).collect();
            let params: Vec<String> = i.device.spice_parameters().iter().map(|(k, v)| format!("{k}={v}")).collect();
            writeln!(s, "X{} {} {} {}", i.name, nets.join(" "), i.device.kind().model_name(), params.join(" ")).unwrap();
        }
        for c in &self.cells {
            let nets: Vec<&str> = c.nets.iter().map(|n| n.as_str()).collect();
            writeln!(s, "X{} {} {}", c.name, nets.join(" "), c.cell).unwrap();
        }
        writeln!(s, ".ends {}", self.name).unwrap();
        Ok(s)
    }
}

/// A file of subcircuits with a title line.
pub fn spice_file(title: &str, subckts: &[&Subckt]) -> Result<String, NetlistError> {
    let mut s = format!("* {title}\n");
    for c in subckts {
        s.push_str(&c.to_spice()?);
    }
    Ok(s)
}

/// The port list of the first subcircuit of a SPICE text, for tests and readers.
pub fn read_ports(text: &str, name: &str) -> Result<Vec<String>, String> {
    let mut lines = Vec::new();
    for raw in text.lines() {
        let l = raw.trim();
        if let Some(rest) = l.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                let last: &mut String = last;
                last.push(' ');
                last.push_str(rest);
            }
            continue;
        }
        lines.push(l.to_string());
    }
    for l in &lines {
        let words: Vec<&str> = l.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name {
            return Ok(words[2..].iter().take_while(|w| !w.contains('=')).map(|w| w.to_string()).collect());
        }
    }
    Err(format!("no .subckt {name} in the netlist"))
}

/// The lines of a SPICE text with continuation lines joined.
fn joined_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let l = raw.trim();
        if let Some(rest) = l.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest);
            }
            continue;
        }
        lines.push(l.to_string());
    }
    lines
}

/// The hierarchical paths, in ngspice's lower-case form, of every instance under `top` whose
/// model or subcircuit name starts with `model`, each after `prefix`. A missing top cell, an
/// instance line without a model, or no such instance at all is an error.
pub fn instance_paths(text: &str, top: &str, model: &str, prefix: &str) -> Result<Vec<String>, String> {
    let mut cells: Vec<(String, Vec<(String, String)>)> = Vec::new();
    for l in joined_lines(text) {
        let words: Vec<&str> = l.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        if first.eq_ignore_ascii_case(".subckt") {
            let name = words.get(1).ok_or_else(|| format!("'{l}' names no subcircuit"))?;
            cells.push((name.to_string(), Vec::new()));
        } else if first.starts_with(['X', 'x']) {
            let (_, instances) = cells.last_mut().ok_or_else(|| format!("'{l}' stands outside any subcircuit"))?;
            let cell = words[1..].iter().rev().find(|w| !w.contains('=')).ok_or_else(|| format!("'{l}' names no model"))?;
            instances.push((first.to_lowercase(), cell.to_string()));
        }
    }
    fn walk(cells: &[(String, Vec<(String, String)>)], cell: &str, model: &str, path: &str, found: &mut Vec<String>, depth: usize) -> Result<(), String> {
        if depth > 32 {
            return Err(format!("the hierarchy under {cell} is deeper than 32 levels"));
        }
        let (_, instances) = cells.iter().find(|(n, _)| n == cell).ok_or_else(|| format!("no .subckt {cell} in the netlist"))?;
        for (name, inner) in instances {
            if inner.starts_with(model) {
                found.push(format!("{path}{name}"));
            } else if cells.iter().any(|(n, _)| n == inner) {
                walk(cells, inner, model, &format!("{path}{name}."), found, depth + 1)?;
            }
        }
        Ok(())
    }
    let mut found = Vec::new();
    walk(&cells, top, model, prefix, &mut found, 0)?;
    if found.is_empty() {
        return Err(format!("{top} holds no instance of {model}"));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use sky130::{DeviceKind, Mos};
    use units::{Length, Multiplier, Width};

    fn net(s: &str) -> Net {
        Net::new(s).unwrap()
    }

    fn pfet() -> Device {
        Device::Mos(
            Mos::new(
                DeviceKind::Pfet01v8,
                Width::from_um(2.0).unwrap(),
                Length::from_um(3.0).unwrap(),
                Multiplier::new(4).unwrap(),
            )
            .unwrap(),
        )
    }

    #[test]
    fn writes_kit_names_and_parameters() {
        let (d, g, s) = (net("D"), net("G"), net("S"));
        let mut c = Subckt::new("unit", vec![d.clone(), g.clone(), s.clone()]);
        c.add("M1", pfet(), &[&d, &g, &s, &s]);
        let text = c.to_spice().unwrap();
        assert_eq!(text, ".subckt unit D G S\nXM1 D G S S sky130_fd_pr__pfet_01v8 w=2 l=3 m=4 mult=4\n.ends unit\n");
        assert_eq!(read_ports(&text, "unit").unwrap(), ["D", "G", "S"]);
    }

    #[test]
    fn wrong_terminal_count_and_unused_port_fail() {
        let (d, g) = (net("D"), net("G"));
        let mut c = Subckt::new("bad", vec![d.clone(), g.clone()]);
        c.add("M1", pfet(), &[&d, &g, &d]);
        assert!(matches!(c.check(), Err(NetlistError::WrongTerminalCount { .. })));
        let mut c = Subckt::new("bad", vec![d.clone(), g.clone(), net("X")]);
        c.add("M1", pfet(), &[&d, &g, &d, &d]);
        assert_eq!(c.check().unwrap_err().to_string(), "port X reaches no device");
        c.ties.push(net("X"));
        assert!(c.check().is_ok());
        let mut c = Subckt::new("bad", vec![d.clone()]);
        c.add("M1", pfet(), &[&d, &g, &d, &d]);
        c.add("m1", pfet(), &[&d, &g, &d, &d]);
        assert!(matches!(c.check(), Err(NetlistError::DuplicateInstance { .. })));
    }

    #[test]
    fn a_cell_instance_takes_one_net_per_port() {
        let (d, g, s) = (net("D"), net("G"), net("S"));
        let mut unit = Subckt::new("unit", vec![d.clone(), g.clone(), s.clone()]);
        unit.add("M1", pfet(), &[&d, &g, &s, &s]);
        let (a, b) = (net("A"), net("B"));
        let mut top = Subckt::new("top", vec![a.clone(), b.clone()]);
        top.add_cell("U1", &unit, &[&a, &b, &b]);
        assert_eq!(top.to_spice().unwrap(), ".subckt top A B\nXU1 A B B unit\n.ends top\n");
        let mut short = Subckt::new("top", vec![a.clone(), b.clone()]);
        short.add_cell("U1", &unit, &[&a, &b]);
        assert_eq!(short.check().unwrap_err().to_string(), "instance U1 has 2 nets for 3 terminals");
        top.add("u1", pfet(), &[&a, &b, &b, &b]);
        assert!(matches!(top.check(), Err(NetlistError::DuplicateInstance { .. })));
    }

    #[test]
    fn reading_ports_of_a_missing_or_garbled_netlist_fails() {
        assert!(read_ports("", "unit").is_err());
        assert!(read_ports("garbage\x00 text", "unit").is_err());
        assert_eq!(read_ports(".subckt unit A\n+ B C\n.ends", "unit").unwrap(), ["A", "B", "C"]);
    }

    const HIERARCHY: &str = "* two levels\n.subckt top A B\nXS A M string\nXR M B VSS sky130_fd_pr__res_xhigh_po_0p35 l=10\n+ m=1\nXM A A B B sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends top\n.subckt string T0 T1\nXR0 T0 T1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=5 m=1\n.ends string\n";

    #[test]
    fn instance_paths_walk_the_hierarchy_in_order() {
        let paths = instance_paths(HIERARCHY, "top", "sky130_fd_pr__res_xhigh_po", "xdut.").unwrap();
        assert_eq!(paths, ["xdut.xs.xr0", "xdut.xr"]);
        assert_eq!(instance_paths(HIERARCHY, "string", "sky130_fd_pr__res_xhigh_po", "").unwrap(), ["xr0"]);
    }

    #[test]
    fn instance_paths_fail_on_a_missing_top_a_garbled_line_or_no_instance() {
        assert!(instance_paths(HIERARCHY, "nocell", "sky130_fd_pr__res_xhigh_po", "").is_err());
        assert!(instance_paths(HIERARCHY, "top", "sky130_fd_pr__res_generic_nd", "").is_err());
        assert!(instance_paths("XR a b sky130_fd_pr__res_xhigh_po_0p35\n", "top", "sky130", "").is_err());
        assert!(instance_paths(".subckt top A\nXR l=1\n.ends top\n", "top", "sky130", "").is_err());
        assert!(instance_paths("", "top", "sky130", "").is_err());
    }
}
