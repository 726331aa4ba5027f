// The pending-list check that CI runs after the build

use std::fs;
use std::process::Command;

fn check(misses: &str, pending: &str) -> bool {
    let folder = tempfile::tempdir().unwrap();
    let misses_path = folder.path().join("misses.txt");
    let pending_path = folder.path().join("pending");
    fs::write(&misses_path, misses).unwrap();
    fs::write(&pending_path, pending).unwrap();
    Command::new("bash")
        .arg(concat!(
            env!("CARGO_MANIFEST_DIR"),
            "/scripts/check_pending.sh"
        ))
        .args([&misses_path, &pending_path])
        .status()
        .unwrap()
        .success()
}

const MISS: &str = "model:table:gpiov2_strong_fast_tt/Pullup  [Pullup] misses by 1.20 tolerances\n";

#[test]
fn listed_miss_passes_and_unlisted_fails() {
    assert!(check("\n", "plan:ramp  not built yet: [Ramp]\n"));
    assert!(check(
        MISS,
        "model:table:gpiov2_strong_fast_tt/Pullup  misses by 1.20 at 100 rows\n"
    ));
    assert!(!check(
        MISS,
        "model:table:gpiov2_strong_fast_tt/Pulldown  misses by 1.3\n"
    ));
    assert!(!check(MISS, ""));
    // The key must open a row, not stand inside another row's reason
    assert!(!check(
        MISS,
        "plan:corners  see model:table:gpiov2_strong_fast_tt/Pullup later\n"
    ));
}

#[test]
fn accuracy_row_may_stand_only_unbuilt_or_as_a_tool_fault() {
    assert!(check(
        "",
        "gpiov2:spec:unseen_ratio  not built yet: the unseen bench\n"
    ));
    assert!(check(
        "",
        "gpiov2:spec:hl  tool: signoff cannot express res high with cap low\n"
    ));
    assert!(!check(
        "",
        "gpiov2:spec:pullup_ratio  1.4 at tt, under study\n"
    ));
    assert!(!check("", "gpiov2:spec:pullup_ratio  Not built yet\n"));
}

#[test]
fn missing_files_fail() {
    let status = Command::new("bash")
        .arg(concat!(
            env!("CARGO_MANIFEST_DIR"),
            "/scripts/check_pending.sh"
        ))
        .args(["/nonexistent/misses.txt", "/nonexistent/pending"])
        .status()
        .unwrap();
    assert!(!status.success());
}
