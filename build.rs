use std::process::Command;

fn main() {
    println!("cargo:rerun-if-changed=build.rs");

    let output = match Command::new("pkg-config").args(["--variable=libdir", "ngspice"]).output() {
        Ok(output) => output,
        Err(error) => {
            eprintln!("wholepad needs pkg-config to find libngspice, and cannot start it: {error}");
            eprintln!("On Debian, apt-get install pkg-config.");
            std::process::exit(1);
        }
    };
    let libdir = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if !output.status.success() || libdir.is_empty() {
        eprintln!("pkg-config does not know ngspice: {}", String::from_utf8_lossy(&output.stderr).trim());
        eprintln!(
            "Install ngspice with its shared library (--with-ngshared), or add its ngspice.pc to PKG_CONFIG_PATH."
        );
        std::process::exit(1);
    }
    println!("cargo:rustc-link-search=native={libdir}");
    println!("cargo:rustc-link-lib=dylib=ngspice");
}
