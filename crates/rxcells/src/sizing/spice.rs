use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::error::{Error, Result};

/// One corner of the specification
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: String, // typ, low or high
    pub cap: String,
}

/// The [[corner]] tables of a limits file. Every key of a corner table must be known, and
/// name, process, vdd and temp are required.
pub fn read_corners(text: &str) -> Result<Vec<Corner>> {
    let mut corners = Vec::new();
    let mut current: Option<BTreeMap<String, String>> = None;
    let finish = |table: BTreeMap<String, String>, corners: &mut Vec<Corner>| -> Result<()> {
        let get = |key: &str| table.get(key).cloned().ok_or_else(|| Error::sizing(format!("a corner has no {key}")));
        let number = |key: &str| -> Result<f64> {
            let text = get(key)?;
            text.parse().map_err(|_| Error::sizing(format!("corner {key} = {text} is not a number")))
        };
        let passive = |key: &str| -> Result<String> {
            let value = table.get(key).cloned().unwrap_or_else(|| "typ".into());
            match value.as_str() {
                "typ" | "low" | "high" => Ok(value),
                _ => Err(Error::sizing(format!("corner {key} = {value} is none of typ, low, high"))),
            }
        };
        corners.push(Corner {
            name: get("name")?,
            process: get("process")?,
            vdd: number("vdd")?,
            temp: number("temp")?,
            res: passive("res")?,
            cap: passive("cap")?,
        });
        Ok(())
    };
    for (index, raw) in text.lines().enumerate() {
        let line = raw.split('#').next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        if line.starts_with('[') {
            if let Some(table) = current.take() {
                finish(table, &mut corners)?;
            }
            if line == "[[corner]]" {
                current = Some(BTreeMap::new());
            }
            continue;
        }
        let Some(table) = current.as_mut() else { continue };
        let Some((key, value)) = line.split_once('=') else {
            return Err(Error::sizing(format!("line {}: '{raw}' is not key = value", index + 1)));
        };
        let key = key.trim();
        if !["name", "process", "vdd", "temp", "res", "cap"].contains(&key) {
            return Err(Error::sizing(format!("line {}: corner key '{key}' is not read by the sizing code", index + 1)));
        }
        table.insert(key.to_string(), value.trim().trim_matches('"').to_string());
    }
    if let Some(table) = current.take() {
        finish(table, &mut corners)?;
    }
    if corners.is_empty() {
        return Err(Error::sizing("the limits file has no [[corner]]"));
    }
    Ok(corners)
}

pub fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var_os("PDK_ROOT").ok_or_else(|| Error::sizing("PDK_ROOT is not set"))?;
    let root = PathBuf::from(root);
    if !root.join("sky130A").is_dir() {
        return Err(Error::sizing(format!("{} holds no sky130A", root.display())));
    }
    Ok(root)
}

/// Model cards of a corner: the kit's section of its process, with the passive corner swapped
/// in for the nominal resistor and capacitor files, because the kit pairs its passive corners
/// with typical transistors only.
pub fn model_lines(corner: &Corner) -> Result<String> {
    let library = pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice");
    let text = fs::read_to_string(&library).map_err(|e| Error::sizing(format!("{}: {e}", library.display())))?;
    let folder = library.parent().unwrap();
    let mut lines = Vec::new();
    section(&text, folder, &corner.process, &mut lines)?;
    let mut out = lines.join("\n");
    if corner.res != "typ" || corner.cap != "typ" {
        if !out.contains("res_nom") {
            return Err(Error::sizing(format!("section {} names no passive corner to replace", corner.process)));
        }
        out = out
            .replace("res_nom", &format!("res_{}", corner.res))
            .replace("cap_nom", &format!("cap_{}", corner.cap))
            .replace("res_typical__cap_typical", &format!("res_{}__cap_{}", corner.res, corner.cap));
    }
    Ok(out + "\n")
}

fn section(text: &str, folder: &Path, name: &str, out: &mut Vec<String>) -> Result<()> {
    let start = format!(".lib {name}");
    let mut inside = false;
    for line in text.lines() {
        let trimmed = line.trim();
        if !inside {
            inside = trimmed == start;
            continue;
        }
        if trimmed.starts_with(".endl") {
            return Ok(());
        }
        let words: Vec<&str> = trimmed.split_whitespace().map(|word| word.trim_matches(['"', '\''])).collect();
        if trimmed.starts_with(".include ") && words.len() == 2 {
            out.push(format!(".include {}", folder.join(words[1]).display()));
        } else if trimmed.starts_with(".lib ") && words.len() == 3 {
            let nested = folder.join(words[1]);
            let body = fs::read_to_string(&nested).map_err(|e| Error::sizing(format!("{}: {e}", nested.display())))?;
            section(&body, nested.parent().unwrap(), words[2], out)?;
        } else if trimmed.starts_with('.') {
            out.push(trimmed.to_string());
        }
    }
    Err(Error::sizing(format!("the model library has no closed section '{name}'")))
}

/// ngspice's start-up lines, the same as signoff's: one thread, and the kit's HSPICE behaviour
pub const SPICE_INIT: &str = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n";

/// Runs one ngspice deck in its own folder, single-threaded, and returns what it printed.
/// A failed start, a non-zero exit or an error line from ngspice is an error.
pub fn run(folder: &Path, deck: &str) -> Result<String> {
    fs::create_dir_all(folder).map_err(|e| Error::sizing(format!("{}: {e}", folder.display())))?;
    fs::write(folder.join(".spiceinit"), SPICE_INIT).map_err(|e| Error::sizing(e.to_string()))?;
    fs::write(folder.join("deck.sp"), deck).map_err(|e| Error::sizing(e.to_string()))?;
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("SPICE_USERINIT_DIR", folder.canonicalize().map_err(|e| Error::sizing(e.to_string()))?)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| Error::sizing(format!("ngspice did not start: {e}")))?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    fs::write(folder.join("ngspice.log"), format!("{stdout}\n{stderr}")).map_err(|e| Error::sizing(e.to_string()))?;
    if !output.status.success() {
        return Err(Error::sizing(format!("ngspice exited with {} in {}", output.status, folder.display())));
    }
    check_log(&stdout, &stderr).map_err(|e| Error::sizing(format!("{} ({})", e, folder.display())))?;
    Ok(stdout)
}

/// Error lines that ngspice prints in batch mode without a failing exit status
pub fn check_log(stdout: &str, stderr: &str) -> std::result::Result<(), String> {
    for line in stdout.lines().chain(stderr.lines()) {
        let lower = line.to_ascii_lowercase();
        if lower.contains("error") || lower.contains("aborted") || lower.contains("timestep too small") {
            return Err(format!("ngspice: {}", line.trim()));
        }
    }
    Ok(())
}

/// Every `name = number` line that ngspice printed; a measurement's report line, which goes on
/// with `from=` or `at=`, is passed over. A name printed twice, or a value that is not a finite
/// number, is an error.
pub fn values(text: &str) -> Result<BTreeMap<String, f64>> {
    let mut out = BTreeMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        let words: Vec<&str> = value.split_whitespace().collect();
        if words.len() > 1 && (words[1].starts_with("from=") || words[1].starts_with("at=")) {
            continue;
        }
        let number: f64 = value
            .trim()
            .parse()
            .map_err(|_| Error::sizing(format!("'{}' is not a number", line.trim())))?;
        if !number.is_finite() {
            return Err(Error::sizing(format!("'{}' is not finite", line.trim())));
        }
        if out.insert(name.to_string(), number).is_some() {
            return Err(Error::sizing(format!("{name} was printed twice")));
        }
    }
    Ok(out)
}

pub fn take(values: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    values.get(name).copied().ok_or_else(|| Error::sizing(format!("ngspice printed no {name}")))
}

/// Columns of a file written by ngspice's wrdata: every row the same width, every entry finite,
/// at least `min_rows` rows.
pub fn columns(path: &Path, width: usize, min_rows: usize) -> Result<Vec<Vec<f64>>> {
    let text = fs::read_to_string(path).map_err(|e| Error::sizing(format!("{}: {e}", path.display())))?;
    let mut out = vec![Vec::new(); width];
    for (index, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let row: Vec<f64> = line
            .split_whitespace()
            .map(|word| word.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect::<Option<_>>()
            .ok_or_else(|| Error::sizing(format!("{} line {}: '{line}' is not numbers", path.display(), index + 1)))?;
        if row.len() != width {
            return Err(Error::sizing(format!(
                "{} line {}: {} columns, expected {width}",
                path.display(),
                index + 1,
                row.len()
            )));
        }
        for (column, value) in out.iter_mut().zip(row) {
            column.push(value);
        }
    }
    if out[0].len() < min_rows {
        return Err(Error::sizing(format!("{}: {} rows, expected at least {min_rows}", path.display(), out[0].len())));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = "kind = \"analog\"\n\n[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.40\ntemp = 27\n\n\
        [[corner]]\nname = \"ss_cold\" # cold\nprocess = \"ss\"\nvdd = 0.40\ntemp = -20\nres = \"high\"\ncap = \"high\"\n\n\
        [[spec]]\nname = \"x\"\n";

    #[test]
    fn corners_are_read() {
        let corners = read_corners(LIMITS).unwrap();
        assert_eq!(corners.len(), 2);
        assert_eq!(corners[1].name, "ss_cold");
        assert_eq!(corners[1].temp, -20.0);
        assert_eq!(corners[1].res, "high");
        assert_eq!(corners[0].res, "typ");
    }

    #[test]
    fn garbled_corners_fail() {
        assert!(read_corners("[[spec]]\nname = \"x\"\n").is_err());
        assert!(read_corners(&LIMITS.replace("temp = 27", "temp = warm")).is_err());
        assert!(read_corners(&LIMITS.replace("temp = 27\n", "")).is_err());
        assert!(read_corners(&LIMITS.replace("vdd = 0.40\ntemp = 27", "vdd = 0.40\ntemp 27")).is_err());
        assert!(read_corners(&LIMITS.replace("res = \"high\"", "res = \"hot\"")).is_err());
        assert!(read_corners(&LIMITS.replace("temp = 27", "temp = 27\nparams = {a = 1}")).is_err());
    }

    #[test]
    fn values_are_read_and_garbles_fail() {
        let text = "Note: something\nid_a = 1.5e-06\n@m.x[gm] = 2\ngm_a = 3.0e-05\n";
        let found = values(text).unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!(take(&found, "id_a").unwrap(), 1.5e-6);
        assert!(take(&found, "id_b").is_err());
        assert!(values("id_a = 1.5e-06\nid_a = 1.6e-06\n").is_err());
        assert!(values("id_a = 1.5e-0x6\n").is_err());
        assert!(values("id_a = nan\n").is_err());
        assert!(values("id_a = inf\n").is_err());
        assert!(values("m_average            =  8.249361e-06 from=  0.000000e+00 to=  4.1e-10\n").unwrap().is_empty());
        assert!(values("id_a = 1.5e-06 volts\n").is_err());
    }

    #[test]
    fn ngspice_errors_are_caught() {
        assert!(check_log("No. of Data Rows : 1\n", "").is_ok());
        assert!(check_log("", "Error: no such vector id_a\n").is_err());
        assert!(check_log("doAnalyses: TRAN:  Timestep too small\n", "").is_err());
        assert!(check_log("run simulation(s) aborted\n", "").is_err());
    }

    #[test]
    fn wrdata_columns_are_checked() {
        let folder = std::env::temp_dir().join(format!("rxcells_columns_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("data.txt");
        fs::write(&path, " 1.0 2.0\n 2.0 3.0\n").unwrap();
        assert_eq!(columns(&path, 2, 2).unwrap()[1], vec![2.0, 3.0]);
        assert!(columns(&path, 2, 3).is_err());
        assert!(columns(&path, 3, 1).is_err());
        fs::write(&path, " 1.0 2.0\n 2.0 nan\n").unwrap();
        assert!(columns(&path, 2, 1).is_err());
        fs::write(&path, " 1.0 2.0\n 2.0\n").unwrap();
        assert!(columns(&path, 2, 1).is_err());
        assert!(columns(&folder.join("missing.txt"), 2, 1).is_err());
        fs::remove_dir_all(&folder).unwrap();
    }
}
