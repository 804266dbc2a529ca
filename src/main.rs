use std::path::Path;
use std::process::ExitCode;

use pesto::characterise::{self, Corner};

const USAGE: &str = "usage: pesto cell NAME [NAME ...]
       pesto characterise [--jobs N] --corners CORNER[,CORNER ...] NAME [NAME ...]
       pesto leakage [--jobs N] --corners CORNER[,CORNER ...] NAME [NAME ...]
       pesto opensta [--jobs N] --corners CORNER[,CORNER ...] --slew NS --loads PF[,PF ...] NAME [NAME ...]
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
        Some(command @ ("characterise" | "leakage" | "opensta")) => match Options::read(&args[1..]) {
            // Only opensta takes a slew and loads
            Some(options) if command == "opensta" || (options.slew.is_none() && options.loads.is_empty()) => match command {
                "characterise" => characterise(&options),
                "leakage" => leakage(&options),
                _ => opensta(&options),
            },
            _ => {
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

struct Options {
    jobs: usize,
    corners: Vec<String>,
    names: Vec<String>,
    slew: Option<f64>,
    loads: Vec<f64>,
}

impl Options {
    fn read(args: &[String]) -> Option<Options> {
        let mut options = Options {
            jobs: std::thread::available_parallelism().map_or(1, |n| n.get()),
            corners: Vec::new(),
            names: Vec::new(),
            slew: None,
            loads: Vec::new(),
        };
        let positive = |word: &str| word.parse::<f64>().ok().filter(|v| *v > 0.0 && v.is_finite());
        let mut words = args.iter();
        while let Some(word) = words.next() {
            match word.as_str() {
                "--jobs" => options.jobs = words.next()?.parse().ok().filter(|&n| n > 0)?,
                "--corners" => options.corners.extend(words.next()?.split(',').map(str::to_string)),
                "--slew" => options.slew = Some(positive(words.next()?)?),
                "--loads" => {
                    for load in words.next()?.split(',') {
                        options.loads.push(positive(load)?);
                    }
                }
                flag if flag.starts_with('-') => return None,
                name => options.names.push(name.to_string()),
            }
        }
        (!options.corners.is_empty() && !options.names.is_empty()).then_some(options)
    }

    fn corners(&self) -> Result<Vec<Corner>, String> {
        self.corners.iter().map(|name| Corner::parse(name)).collect()
    }
}

fn characterise(options: &Options) -> Result<(), String> {
    let corners = options.corners()?;
    let start = std::time::Instant::now();
    let written = characterise::run(Path::new("."), &options.names, &corners, options.jobs)?;
    for path in written {
        println!("wrote {}", path.display());
    }
    println!(
        "characterised {} cells at {} corners in {:.0} s on {} workers",
        options.names.len(),
        corners.len(),
        start.elapsed().as_secs_f64(),
        options.jobs
    );
    Ok(())
}

fn leakage(options: &Options) -> Result<(), String> {
    print!("{}", pesto::probe::leakage_report(Path::new("."), &options.names, &options.corners()?, options.jobs)?);
    Ok(())
}

fn opensta(options: &Options) -> Result<(), String> {
    let slew = options.slew.ok_or("opensta needs --slew")?;
    if options.loads.is_empty() {
        return Err("opensta needs --loads".into());
    }
    print!("{}", pesto::probe::sta_report(Path::new("."), &options.names, &options.corners()?, slew, &options.loads, options.jobs)?);
    Ok(())
}
