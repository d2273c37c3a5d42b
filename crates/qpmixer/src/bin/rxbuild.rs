use std::path::PathBuf;
use std::process::ExitCode;

fn usage() -> ExitCode {
    eprintln!("usage: rxbuild views [OUT]    write GDS, SPICE and LEF of every cell (OUT defaults to build)");
    eprintln!("       rxbuild hand           print the hand values of the test cells' resistance and capacitance");
    ExitCode::from(2)
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("views") => {
            let out = PathBuf::from(args.get(1).map(String::as_str).unwrap_or("build"));
            let cells = match rxcells::testcells::all() {
                Ok(cells) => cells,
                Err(error) => {
                    eprintln!("rxbuild: {error}");
                    return ExitCode::FAILURE;
                }
            };
            for cell in &cells {
                if let Err(error) = qpmixer::write_views(cell, &out) {
                    eprintln!("rxbuild: {}: {error}", cell.name);
                    return ExitCode::FAILURE;
                }
                println!("rxbuild: {} written to {}", cell.name, out.display());
            }
            ExitCode::SUCCESS
        }
        Some("hand") if args.len() == 1 => {
            for (name, value) in rxcells::testcells::hand_values() {
                println!("{name} = {value:.6e}");
            }
            ExitCode::SUCCESS
        }
        _ => usage(),
    }
}
