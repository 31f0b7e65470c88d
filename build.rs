use std::process::Command;

fn main() {
    // Ask pkg-config where libngspice lives, falling back to the usual install prefix.
    let search = Command::new("pkg-config")
        .args(["--variable=libdir", "ngspice"])
        .output()
        .ok()
        .filter(|out| out.status.success())
        .map(|out| String::from_utf8_lossy(&out.stdout).trim().to_string())
        .filter(|dir| !dir.is_empty())
        .unwrap_or_else(|| "/usr/local/lib".to_string());
    println!("cargo:rustc-link-search=native={search}");
    println!("cargo:rustc-link-lib=dylib=ngspice");
    println!("cargo:rerun-if-changed=build.rs");
}
