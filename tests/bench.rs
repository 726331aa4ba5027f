// The reference bench's own unit tests, run with the rest

use std::process::Command;

#[test]
fn tables_bench_unit_tests_pass() {
    let output = Command::new("/usr/bin/python3")
        .args([
            "-m",
            "unittest",
            "discover",
            "-s",
            "benches",
            "-p",
            "test_*.py",
        ])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("cannot run /usr/bin/python3");
    let text = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{text}");
    assert!(text.contains("\nOK"), "{text}");
}
