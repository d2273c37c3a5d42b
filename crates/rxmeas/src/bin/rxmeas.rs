use std::path::Path;
use std::process::ExitCode;

use rxmeas::iip3::{self, Level, Tones};
use rxmeas::offset::Offset;
use rxmeas::setup::Setup;
use rxmeas::wave::Wave;
use rxmeas::Result;

const USAGE: &str = "usage: rxmeas iip3 FOLDER | rxmeas offset FOLDER
  iip3    reads iip3_setup.txt, iip3_low.txt and iip3_high.txt that benches/iip3.sp wrote
  offset  reads offset_setup.txt and offset.txt that benches/offset.sp wrote";

fn iip3(folder: &Path) -> Result<()> {
    let setup = Setup::read(&folder.join("iip3_setup.txt"))?;
    let tones = Tones::from_setup(&setup)?;
    let low = Level::measure(&Wave::read(&folder.join("iip3_low.txt"))?, &tones, setup.take("prf_low")?)?;
    let high = Level::measure(&Wave::read(&folder.join("iip3_high.txt"))?, &tones, setup.take("prf_high")?)?;
    print!("{}", iip3::report(&low, &high));
    let figure = iip3::judge(&tones, &low, &high)?;
    println!("iip3_dbm = {figure:.4}");
    Ok(())
}

fn offset(folder: &Path) -> Result<()> {
    let setup = Setup::read(&folder.join("offset_setup.txt"))?;
    let measured = Offset::measure(&Wave::read(&folder.join("offset.txt"))?, &setup)?;
    print!("{}", measured.report());
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let outcome = match (args.first().map(String::as_str), args.len()) {
        (Some("iip3"), 2) => iip3(Path::new(&args[1])),
        (Some("offset"), 2) => offset(Path::new(&args[1])),
        _ => {
            eprintln!("{USAGE}");
            return ExitCode::from(2);
        }
    };
    match outcome {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("rxmeas: {error}");
            ExitCode::FAILURE
        }
    }
}
