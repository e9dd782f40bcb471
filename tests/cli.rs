//! The command line end to end: determinism, bad input, missing kit.
mod common;
use common::*;

#[test]
fn same_description_gives_identical_gds_and_lef() {
    let (a, b) = (scratch("det_a"), scratch("det_b"));
    for d in [&a, &b] {
        let o = pemsyn(&["build", "--out", d.to_str().unwrap(), "--sizes", &sizes(), &buffer()]);
        assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    }
    for ext in ["gds", "lef", "json"] {
        let f = format!("mcml_buf_x1/mcml_buf_x1.{ext}");
        let (x, y) = (std::fs::read(a.join(&f)).unwrap(), std::fs::read(b.join(&f)).unwrap());
        assert!(!x.is_empty());
        assert_eq!(x, y, "{f} differs between runs");
    }
}

#[test]
fn invalid_description_writes_nothing_and_names_file_and_line() {
    let out = scratch("bad_desc");
    let bad = out.join("bad.cell");
    let good = std::fs::read_to_string(buffer()).unwrap();
    let line = 1 + good.lines().position(|l| l.starts_with("pair")).unwrap();
    std::fs::write(&bad, good.replace("pair   1 A S Z_N Z_P", "pair   1 A S Z_N")).unwrap();
    let o = pemsyn(&["build", "--out", out.join("cells").to_str().unwrap(), "--sizes", &sizes(), bad.to_str().unwrap()]);
    assert!(!o.status.success());
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(err.contains(&format!("bad.cell:{line}:")) && err.contains("both sides"), "{err}");
    assert!(files_under(&out.join("cells")).is_empty(), "files were written for a bad description");
}

#[test]
fn device_too_tall_for_slice_is_reported_before_writing() {
    let out = scratch("too_tall");
    let mut table: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(sizes()).unwrap()).unwrap();
    table["levels"]["1"]["X1"]["tail"]["wf"] = serde_json::json!(20.0);
    let sizes_text = table.to_string();
    let s = out.join("sizes.json");
    std::fs::write(&s, sizes_text).unwrap();
    let o = pemsyn(&["build", "--out", out.join("cells").to_str().unwrap(), "--sizes", s.to_str().unwrap(), &buffer()]);
    assert!(!o.status.success());
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(err.contains("MT") && err.contains("does not fit"), "{err}");
    assert!(files_under(&out.join("cells")).is_empty());
}

#[test]
fn finger_narrower_than_a_contact_is_reported_before_writing() {
    let out = scratch("too_narrow");
    let mut table: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(sizes()).unwrap()).unwrap();
    table["levels"]["1"]["X1"]["pair"][0]["wf"] = serde_json::json!(0.2);
    let s = out.join("sizes.json");
    std::fs::write(&s, table.to_string()).unwrap();
    let o = pemsyn(&["build", "--out", out.join("cells").to_str().unwrap(), "--sizes", s.to_str().unwrap(), &buffer()]);
    assert!(!o.status.success());
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(err.contains("mcml_buf_x1.cell:") && err.contains("M1P") && err.contains("contacted Activ"), "{err}");
    assert!(files_under(&out.join("cells")).is_empty());
}

#[test]
fn missing_kit_is_a_clear_error() {
    let out = scratch("no_kit");
    let o = std::process::Command::new(env!("CARGO_BIN_EXE_pemsyn"))
        .args(["build", "--out", out.to_str().unwrap(), "--sizes", &sizes(), &buffer()])
        .env("PDK_ROOT", "/nonexistent/pdk")
        .output()
        .unwrap();
    assert!(!o.status.success());
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(err.contains("/nonexistent/pdk/ihp-sg13g2"), "{err}");
    assert!(files_under(&out).is_empty());
}
