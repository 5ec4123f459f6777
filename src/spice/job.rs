// ngspice job

use std::path::PathBuf;

pub struct Job {
    pub label: String,
    pub folder: PathBuf,
    pub deck: String,
    pub environment: Vec<(String, String)>,
    /// Files written beside the deck: name and text.
    pub files: Vec<(String, String)>,
    /// Result cache folder, where the run may be reused.
    pub cache: Option<PathBuf>,
}
