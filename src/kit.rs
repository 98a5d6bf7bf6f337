// Process kit files and digest

use anyhow::{Context, Result, bail};
use sha2::{Digest, Sha256};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

pub const STDCELL: &str = "libs.ref/sg13g2_stdcell";

#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
}

impl Kit {
    /// Opens a kit below PDK_ROOT by name.
    pub fn open(name: &str) -> Result<Kit> {
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        Kit::open_at(name, Path::new(&pdk_root))
    }

    pub fn open_at(name: &str, pdk_root: &Path) -> Result<Kit> {
        let root = pdk_root.join(name);
        let kit = Kit { name: name.to_string(), root };
        let corner = kit.models_dir().join("cornerMOSlv.lib");
        if !corner.is_file() {
            bail!("kit {name} not found: {} is missing", corner.display());
        }
        for path in [kit.netlist_path(), kit.spiceinit_path(), kit.lef_path()] {
            if !path.is_file() {
                bail!("kit {name} is incomplete: {} is missing", path.display());
            }
        }

        // Make the root absolute, because ngspice runs in a worker folder and reads PDK_ROOT there
        let root = kit.root.canonicalize().with_context(|| format!("resolving {}", kit.root.display()))?;
        Ok(Kit { root, ..kit })
    }

    pub fn models_dir(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/models")
    }

    pub fn osdi_dir(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/osdi")
    }

    pub fn spiceinit_path(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/.spiceinit")
    }

    pub fn netlist_path(&self) -> PathBuf {
        self.root.join(STDCELL).join("spice/sg13g2_stdcell.spice")
    }

    pub fn lef_path(&self) -> PathBuf {
        self.root.join(STDCELL).join("lef/sg13g2_stdcell.lef")
    }

    pub fn liberty_path(&self, corner: &str) -> PathBuf {
        self.root.join(STDCELL).join(format!("lib/sg13g2_stdcell_{corner}.lib"))
    }

    /// Model files reached from cornerMOSlv.lib through .include and .lib lines.
    pub fn model_files(&self) -> Result<Vec<PathBuf>> {
        let dir = self.models_dir();
        let mut seen = BTreeSet::new();
        let mut queue = vec!["cornerMOSlv.lib".to_string()];
        while let Some(name) = queue.pop() {
            if !seen.insert(name.clone()) {
                continue;
            }
            let path = dir.join(&name);
            let text = std::fs::read(&path).with_context(|| format!("reading {}", path.display()))?;
            let text = String::from_utf8_lossy(&text);
            for line in text.lines() {
                let words: Vec<&str> = line.split_whitespace().collect();
                if words.len() < 2 {
                    continue;
                }
                let keyword = words[0].to_ascii_lowercase();
                let is_file = keyword == ".include" || keyword == ".inc" || (keyword == ".lib" && words.len() >= 3);
                if is_file {
                    queue.push(words[1].trim_matches(|c| c == '"' || c == '\'').to_string());
                }
            }
        }
        Ok(seen.into_iter().map(|name| dir.join(name)).collect())
    }

    /// Digest of every file that a deck run reads outside its own text.
    pub fn digest(&self) -> Result<String> {
        let mut files = self.model_files()?;
        let mut osdi: Vec<PathBuf> = std::fs::read_dir(self.osdi_dir())
            .with_context(|| format!("reading {}", self.osdi_dir().display()))?
            .filter_map(|entry| entry.ok().map(|e| e.path()))
            .filter(|path| path.extension().is_some_and(|e| e == "osdi"))
            .collect();
        if osdi.is_empty() {
            bail!("no OSDI binaries in {}", self.osdi_dir().display());
        }
        osdi.sort();
        files.extend(osdi);
        files.push(self.spiceinit_path());
        files.push(self.netlist_path());

        let mut hasher = Sha256::new();
        for path in &files {
            let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
            hasher.update(path.file_name().unwrap_or_default().as_encoded_bytes());
            hasher.update(Sha256::digest(&bytes));
        }
        hasher.update(ngspice_version()?.as_bytes());
        Ok(hex(&hasher.finalize()))
    }

    /// Subcircuit text of one cell, copied from the kit netlist.
    pub fn subckt(&self, cell: &str) -> Result<String> {
        let text = std::fs::read_to_string(self.netlist_path())?;
        subckt_from(&text, cell)
    }
}

pub fn subckt_from(netlist: &str, cell: &str) -> Result<String> {
    let mut out = String::new();
    let mut inside = false;
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !inside && words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            inside = true;
        }
        if inside {
            out.push_str(line.trim_end());
            out.push('\n');
            if words.first().is_some_and(|w| w.eq_ignore_ascii_case(".ends")) {
                return Ok(out);
            }
        }
    }
    if inside {
        bail!("subcircuit {cell} has no .ends");
    }
    bail!("subcircuit {cell} not found in the kit netlist")
}

/// Ports of a subcircuit in order.
pub fn subckt_ports(subckt: &str) -> Result<Vec<String>> {
    let first = subckt.lines().next().context("empty subcircuit")?;
    let words: Vec<&str> = first.split_whitespace().collect();
    if words.len() < 3 {
        bail!("subcircuit line has no ports: {first}");
    }
    Ok(words[2..].iter().map(|w| w.to_string()).collect())
}

/// First line of `ngspice -v` that names the version.
pub fn ngspice_version() -> Result<String> {
    let output = Command::new("ngspice").arg("-v").output().context("ngspice is not on PATH")?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find(|line| line.contains("ngspice-"))
        .map(|line| line.trim_start_matches('*').trim().to_string())
        .context("ngspice -v printed no version line")
}

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wrong_kit_name_fails() {
        let err = Kit::open("nokit").unwrap_err().to_string();
        assert!(err.contains("nokit"), "{err}");
    }

    #[test]
    fn relative_root_is_made_absolute() {
        // Climb from the test's folder to / and down to the kit's PDK_ROOT
        let here = std::env::current_dir().unwrap();
        let pdk_root = Kit::open("ihp-sg13g2").unwrap().root.parent().unwrap().to_path_buf();
        let climb: PathBuf = here.components().skip(1).map(|_| "..").collect();
        let relative = climb.join(pdk_root.strip_prefix("/").unwrap());
        assert!(relative.is_relative());

        let kit = Kit::open_at("ihp-sg13g2", &relative).unwrap();
        assert!(kit.root.is_absolute(), "{}", kit.root.display());
        assert_eq!(kit.root, pdk_root.join("ihp-sg13g2"));
    }

    #[test]
    fn subckt_is_copied_whole() {
        let netlist = ".subckt other Y A VDD VSS\nM1 Y A VSS VSS n\n.ends\n.subckt sg13g2_inv_2 Y A VDD VSS\nXN0 Y A VSS VSS n\n.ends\n";
        let text = subckt_from(netlist, "sg13g2_inv_2").unwrap();
        assert_eq!(text, ".subckt sg13g2_inv_2 Y A VDD VSS\nXN0 Y A VSS VSS n\n.ends\n");
        assert_eq!(subckt_ports(&text).unwrap(), ["Y", "A", "VDD", "VSS"]);
    }

    #[test]
    fn missing_or_open_subckt_fails() {
        assert!(subckt_from(".subckt a Y A\n.ends\n", "b").is_err());
        assert!(subckt_from(".subckt b Y A\nM1 Y A 0 0 n\n", "b").is_err());
    }

    #[test]
    fn kit_models_reach_the_mod_files() {
        let kit = Kit::open("ihp-sg13g2").unwrap();
        let files = kit.model_files().unwrap();
        let names: Vec<String> = files.iter().map(|p| p.file_name().unwrap().to_string_lossy().to_string()).collect();
        assert!(names.contains(&"sg13g2_moslv_mod.lib".to_string()), "{names:?}");
        assert!(names.contains(&"sg13g2_moslv_parm.lib".to_string()), "{names:?}");
    }
}
