//! Writes a set of views into a folder. Everything is built in memory
//! first, and each file goes in through a rename, so a failure leaves no
//! half-written file behind.

use std::fs;
use std::path::{Path, PathBuf};

use crate::bitcell;
use crate::lef;

pub const KIT: &str = "ihp-sg13g2";

/// Relative path and contents of each file.
pub type Views = Vec<(PathBuf, Vec<u8>)>;

pub fn cell_views() -> Result<Views, String> {
    let bitcell = bitcell::bitcell_netlist();
    let tile = bitcell::tile_netlist();
    bitcell.check(&[])?;
    tile.check(&[&bitcell])?;

    let layout = bitcell::tile_layout();
    let mut gds = Vec::new();
    layout.to_gds(bitcell::TILE)?.write(&mut gds).map_err(|e| format!("GDS writer: {e:?}"))?;
    let abstract_view = lef::to_text(&lef::abstract_of(&layout, bitcell::TILE, &bitcell::TILE_PINS)?)?;

    Ok(vec![
        (PathBuf::from("spice").join(format!("{}.spice", bitcell.name)), bitcell.to_spice().into_bytes()),
        (PathBuf::from("spice").join(format!("{}.spice", tile.name)), tile.to_spice().into_bytes()),
        (PathBuf::from("gds").join(format!("{}.gds", bitcell::TILE)), gds),
        (PathBuf::from("lef").join(format!("{}.lef", bitcell::TILE)), abstract_view.into_bytes()),
    ])
}

pub fn write_views(out: &Path, views: &Views) -> Result<(), String> {
    let mut staged: Vec<(PathBuf, PathBuf)> = Vec::new();
    let result = (|| {
        for (relative, bytes) in views {
            let target = out.join(relative);
            let folder = target.parent().unwrap_or(out);
            fs::create_dir_all(folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
            if target.exists() && !target.is_file() {
                return Err(format!("cannot write {}: it is not a file", target.display()));
            }
            let name = target.file_name().and_then(|n| n.to_str()).unwrap_or("view");
            let temporary = folder.join(format!(".{name}.{}.part", std::process::id()));
            staged.push((temporary.clone(), target.clone()));
            fs::write(&temporary, bytes).map_err(|e| format!("cannot write {}: {e}", target.display()))?;
        }
        Ok(())
    })();
    if let Err(message) = result {
        for (temporary, _) in &staged {
            let _ = fs::remove_file(temporary);
        }
        return Err(message);
    }
    for (done, (temporary, target)) in staged.iter().enumerate() {
        if let Err(e) = fs::rename(temporary, target) {
            for (left, _) in &staged[done..] {
                let _ = fs::remove_file(left);
            }
            return Err(format!("cannot write {}: {e}", target.display()));
        }
    }
    Ok(())
}
