// Shell functions of .ci/run under the shell options that it sets, with a stand-in ldconfig whose
// cache is long enough that a reader which stops early would kill it by SIGPIPE.

use std::path::{Path, PathBuf};
use std::process::Command;

fn stand_in(name: &str, listed: bool, status: i32) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("ci_checks").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    let first = if listed { "\tlibngspice.so.0 (libc6,x86-64) => /usr/local/lib/libngspice.so.0" } else { "\tlibnokit.so.1 (libc6,x86-64) => /usr/lib/libnokit.so.1" };
    let script = format!(
        "#!/bin/sh\necho '4000 libs found in cache'\necho '{first}'\ni=0\nwhile [ $i -lt 4000 ]; do\n  echo \"\tlibfiller$i.so.0 (libc6,x86-64) => /usr/lib/x86_64-linux-gnu/libfiller$i.so.0\"\n  i=$((i+1))\ndone\nexit {status}\n"
    );
    let path = folder.join("ldconfig");
    std::fs::write(&path, script).unwrap();
    let mut permissions = std::fs::metadata(&path).unwrap().permissions();
    std::os::unix::fs::PermissionsExt::set_mode(&mut permissions, 0o755);
    std::fs::set_permissions(&path, permissions).unwrap();
    folder
}

fn loader_lists(folder: &Path, library: &str) -> Option<i32> {
    let path = format!("{}:{}", folder.display(), std::env::var("PATH").unwrap_or_default());
    Command::new("bash")
        .arg("-c")
        .arg(format!("set -euo pipefail; source .ci/checks.sh; loader_lists {library}"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PATH", path)
        .status()
        .expect("bash runs")
        .code()
}

#[test]
fn a_library_listed_early_in_a_long_cache_is_found() {
    for _ in 0..5 {
        assert_eq!(loader_lists(&stand_in("listed", true, 0), "libngspice.so.0"), Some(0));
    }
}

#[test]
fn a_library_that_is_not_listed_is_not_found() {
    assert_eq!(loader_lists(&stand_in("absent", false, 0), "libngspice.so.0"), Some(1));
    // a name that only starts another entry's name is no match
    assert_eq!(loader_lists(&stand_in("prefix", true, 0), "libngspice.so"), Some(1));
}

#[test]
fn a_failing_ldconfig_fails_the_check() {
    assert_ne!(loader_lists(&stand_in("failing", true, 1), "libngspice.so.0"), Some(0));
}
