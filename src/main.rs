use std::path::Path;
use std::process::ExitCode;

use pesto::characterise::{self, Corner};

const USAGE: &str = "usage: pesto cell NAME [NAME ...]
       pesto characterise [--jobs N] --corners CORNER[,CORNER ...] NAME [NAME ...]
       pesto met1 LEF MACRO
       pesto version";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    if let Err(message) = pesto::z3pin::check() {
        eprintln!("pesto: {message}");
        return ExitCode::FAILURE;
    }
    let result = match args.first().map(String::as_str) {
        Some("cell") if args.len() > 1 => cells(&args[1..]),
        Some("characterise") => match characterise_options(&args[1..]) {
            Some((jobs, corners, names)) => characterise(jobs, &corners, &names),
            None => {
                eprintln!("{USAGE}");
                return ExitCode::from(2);
            }
        },
        Some("met1") if args.len() == 3 => band_met1(&args[1], &args[2]),
        Some("version") => {
            println!("pesto {} with z3 {}", env!("CARGO_PKG_VERSION"), z3::full_version());
            Ok(())
        }
        _ => {
            eprintln!("{USAGE}");
            return ExitCode::from(2);
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("pesto: {message}");
            ExitCode::FAILURE
        }
    }
}

fn band_met1(path: &str, name: &str) -> Result<(), String> {
    let (area, rects) = pesto::lef::band_met1(Path::new(path), name)?;
    println!("{name}: met1 {:.4} um2 in {rects} rectangles between the rails", area as f64 / 1e6);
    Ok(())
}

fn cells(names: &[String]) -> Result<(), String> {
    for name in names {
        pesto::place::WORK.with(|work| work.set(0));
        let (gds, lef, sites) = pesto::cell::build(name, Path::new("."))?;
        let work = pesto::place::WORK.with(|work| work.get());
        println!("{name}: {} {} ({sites} sites, z3 work {work})", gds.display(), lef.display());
    }
    Ok(())
}

fn characterise_options(args: &[String]) -> Option<(usize, Vec<String>, Vec<String>)> {
    let mut jobs = std::thread::available_parallelism().map_or(1, |n| n.get());
    let mut corners = Vec::new();
    let mut names = Vec::new();
    let mut words = args.iter();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--jobs" => jobs = words.next()?.parse().ok().filter(|&n| n > 0)?,
            "--corners" => corners.extend(words.next()?.split(',').map(str::to_string)),
            flag if flag.starts_with('-') => return None,
            name => names.push(name.to_string()),
        }
    }
    (!corners.is_empty() && !names.is_empty()).then_some((jobs, corners, names))
}

fn characterise(jobs: usize, corners: &[String], names: &[String]) -> Result<(), String> {
    let corners: Vec<Corner> = corners.iter().map(|name| Corner::parse(name)).collect::<Result<_, _>>()?;
    let start = std::time::Instant::now();
    let written = characterise::run(Path::new("."), names, &corners, jobs)?;
    for path in written {
        println!("wrote {}", path.display());
    }
    println!(
        "characterised {} cells at {} corners in {:.0} s on {jobs} workers",
        names.len(),
        corners.len(),
        start.elapsed().as_secs_f64()
    );
    Ok(())
}
