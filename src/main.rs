use std::path::PathBuf;
use std::process::ExitCode;

use abbtrack::views;

const USAGE: &str = "usage: abbtrack cells --out DIR [--kit ihp-sg13g2] | abbtrack snm FORCED_Q FORCED_QB";

fn cells(args: &[String]) -> Result<(), String> {
    let mut out: Option<PathBuf> = None;
    let mut kit = views::KIT.to_string();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = Some(rest.next().ok_or("--out needs a folder")?.into()),
            "--kit" => kit = rest.next().ok_or("--kit needs a name")?.clone(),
            other => return Err(format!("unknown option '{other}' for cells ({USAGE})")),
        }
    }
    if kit != views::KIT {
        return Err(format!("unknown kit '{kit}': only {} is supported", views::KIT));
    }
    let out = out.ok_or_else(|| format!("cells needs --out DIR ({USAGE})"))?;
    let built = views::cell_views()?;
    views::write_views(&out, &built)?;
    for (path, _) in &built {
        println!("wrote {}", out.join(path).display());
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("cells") => cells(&args[1..]),
        Some("snm") => abbtrack::snm::main(&args[1..]),
        Some("--help") | Some("-h") => {
            println!("{USAGE}");
            Ok(())
        }
        Some("--version") => {
            println!("abbtrack {}", env!("CARGO_PKG_VERSION"));
            Ok(())
        }
        Some(other) => Err(format!("unknown command or option '{other}' ({USAGE})")),
        None => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("abbtrack: {message}");
            ExitCode::from(2)
        }
    }
}
