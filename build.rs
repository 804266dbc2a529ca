use std::path::PathBuf;

fn main() {
    // The wheel's libz3 is not on the loader's path, so the binaries carry an rpath to it.
    let lib = match std::env::var("Z3_LIBRARY_PATH_OVERRIDE") {
        Ok(path) => PathBuf::from(path),
        Err(_) => PathBuf::from(std::env::var("CARGO_MANIFEST_DIR").unwrap()).join("build/z3-solver/z3/lib"),
    };
    println!("cargo:rustc-link-arg=-Wl,-rpath,{}", lib.display());
    println!("cargo:rerun-if-env-changed=Z3_LIBRARY_PATH_OVERRIDE");
    println!("cargo:rerun-if-changed=build.rs");
}
