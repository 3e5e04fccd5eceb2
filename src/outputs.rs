use anyhow::{Context, Result};
use std::path::Path;

/// Removes an output of an earlier run, file or folder. One that is not there is no error, so
/// every command can clear its outputs the same way before a step that can fail.
pub fn remove(path: &Path) -> Result<()> {
    let removed = match std::fs::symlink_metadata(path) {
        Ok(metadata) if metadata.is_dir() => std::fs::remove_dir_all(path),
        Ok(_) => std::fs::remove_file(path),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(()),
        Err(error) => Err(error),
    };
    removed.with_context(|| format!("cannot remove {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn files_folders_and_missing_paths_are_removed() {
        let root = std::env::temp_dir().join(format!("zapcorn-outputs-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(root.join("folder/inner")).unwrap();
        std::fs::write(root.join("folder/inner/report.md"), "old\n").unwrap();
        std::fs::write(root.join("points.csv"), "old\n").unwrap();

        remove(&root.join("folder")).unwrap();
        remove(&root.join("points.csv")).unwrap();
        remove(&root.join("never_written")).unwrap();
        assert!(!root.join("folder").exists() && !root.join("points.csv").exists());

        // a path under a file cannot be looked at, which is an error and not a missing output
        std::fs::write(root.join("plain_file"), "x").unwrap();
        let error = format!("{:#}", remove(&root.join("plain_file/below")).unwrap_err());
        assert!(error.contains("plain_file/below"), "{error}");
        std::fs::remove_dir_all(&root).unwrap();
    }
}
