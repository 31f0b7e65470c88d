use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::Result;

use crate::char::model::IbisFile;

pub fn path(build: &Path) -> PathBuf {
    build.join("ibis").join("wholepad_sg13g2_io.ibs")
}

/// Lists the file's models alone. The IBIS writer takes the place of this text.
pub fn write(file: &IbisFile) -> Result<String> {
    let mut text = String::new();
    for line in &file.comment {
        writeln!(text, "| {line}")?;
    }
    writeln!(text, "[File Name] {}", file.file_name)?;
    writeln!(text, "[Component] {}", file.component)?;
    for model in &file.models {
        writeln!(text, "[Model] {}", model.name)?;
        writeln!(text, "Model_type {}", model.model_type.ibis())?;
    }
    writeln!(text, "[End]")?;
    Ok(text)
}
