use std::path::Path;
use std::process::ExitCode;

const USAGE: &str = "usage: pesto cell NAME [NAME ...]\n       pesto version";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    if let Err(message) = pesto::z3pin::check() {
        eprintln!("pesto: {message}");
        return ExitCode::FAILURE;
    }
    match args.first().map(String::as_str) {
        Some("cell") if args.len() > 1 => {
            for name in &args[1..] {
                match pesto::cell::build(name, Path::new(".")) {
                    Ok((gds, lef)) => println!("{name}: {} {}", gds.display(), lef.display()),
                    Err(message) => {
                        eprintln!("pesto: {message}");
                        return ExitCode::FAILURE;
                    }
                }
            }
            ExitCode::SUCCESS
        }
        Some("version") => {
            println!("pesto {} with z3 {}", env!("CARGO_PKG_VERSION"), z3::full_version());
            ExitCode::SUCCESS
        }
        _ => {
            eprintln!("{USAGE}");
            ExitCode::from(2)
        }
    }
}
