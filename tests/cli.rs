//! The command line end to end: determinism, bad input, missing kit, help,
//! the cell list and the process view.
mod common;
use common::*;

#[test]
fn same_description_gives_identical_gds_and_lef() {
    let (a, b) = (scratch("det_a"), scratch("det_b"));
    for d in [&a, &b] {
        let o = pemsyn(&["build", "--out", d.to_str().unwrap(), "--sizes", &sizes(), &buffer()]);
        assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    }
    for ext in ["gds", "lef", "json", "v"] {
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
    assert!(good.contains("pair   1 A S Z_N Z_P"));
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
    assert!(!out.join("cells/mcml_buf_x1").exists(), "files were written for the cell that failed");
    assert!(out.join("cells/mcml_buf_x2/mcml_buf_x2.gds").exists(), "the other drive was not written");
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
    assert!(err.contains("mcml_buf.cell:") && err.contains("M1P") && err.contains("contacted Activ"), "{err}");
    assert!(!out.join("cells/mcml_buf_x1").exists(), "files were written for the cell that failed");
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

#[test]
fn drive_without_a_table_row_names_description_and_row() {
    let out = scratch("no_row");
    let d = out.join("buf/mcml_buf.cell");
    std::fs::create_dir_all(d.parent().unwrap()).unwrap();
    std::fs::write(&d, std::fs::read_to_string(buffer()).unwrap().replace("drives X1 X2", "drives X1 X16")).unwrap();
    let o = pemsyn(&["build", "--out", out.join("cells").to_str().unwrap(), "--sizes", &sizes(), d.to_str().unwrap()]);
    assert!(!o.status.success());
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(err.contains("mcml_buf.cell") && err.contains("mcml_buf_x16") && err.contains("levels.1.X16"), "{err}");
    assert!(!out.join("cells/mcml_buf_x16").exists());
}

#[test]
fn help_and_version_go_to_stdout() {
    for (arg, want) in [("--help", "pemsyn build --out DIR"), ("--version", "pemsyn 0.")] {
        let o = pemsyn(&[arg]);
        assert!(o.status.success(), "{arg}");
        assert!(String::from_utf8_lossy(&o.stdout).contains(want), "{arg}");
        assert!(o.stderr.is_empty(), "{arg}");
    }
    let o = pemsyn(&["frobnicate"]);
    assert!(!o.status.success());
    assert!(String::from_utf8_lossy(&o.stderr).contains("--help"));
}

#[test]
fn list_gives_one_line_per_drive_and_height() {
    // The test buffer lists no `heights`: the two-row cells alone, height 1 refused.
    let o = pemsyn(&["list", &buffer()]);
    assert!(o.status.success());
    let folder = std::path::Path::new(&buffer()).parent().unwrap().display().to_string();
    assert_eq!(String::from_utf8_lossy(&o.stdout), format!("mcml_buf_x1 combinational {folder} 2\nmcml_buf_x2 combinational {folder} 2\n"));
    let out = scratch("list_refused");
    for cmd in [&["list"][..], &["build", "--out", out.to_str().unwrap(), "--sizes", &sizes()]] {
        let o = pemsyn(&[cmd, &["--height", "1", &buffer()]].concat());
        let err = String::from_utf8_lossy(&o.stderr);
        assert!(!o.status.success() && err.contains("mcml_buf_x1: height 1 is not in the description's `heights`"), "{cmd:?}: {err}");
    }
    // With both heights, one of them for X2 alone.
    let both = scratch("list_heights").join("mcml_buf.cell");
    std::fs::write(&both, std::fs::read_to_string(buffer()).unwrap().replace("drives X1 X2", "drives X1 X2\nheights 2 1:X2")).unwrap();
    let o = pemsyn(&["list", both.to_str().unwrap()]);
    let dir = both.parent().unwrap().display().to_string();
    let want = format!("mcml_buf_x1 combinational {dir} 2\nmcml_buf_x2 combinational {dir} 2\nmcml_buf_x2_r1 combinational {dir} 1\n");
    assert_eq!(String::from_utf8_lossy(&o.stdout), want);
    let o = pemsyn(&["list", "--height", "1", both.to_str().unwrap()]);
    assert!(!o.status.success(), "X1 does not list height 1");
    let o = pemsyn(&["list", "--height", "3", &buffer()]);
    assert!(!o.status.success() && String::from_utf8_lossy(&o.stderr).contains("--height 3"));
}

#[test]
fn cell_view_states_what_the_tools_need() {
    let out = scratch("view");
    let o = pemsyn(&["build", "--out", out.to_str().unwrap(), "--sizes", &sizes(), &buffer()]);
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    let v: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(out.join("mcml_buf_x2/mcml_buf_x2.json")).unwrap()).unwrap();
    assert_eq!(v["class"], "combinational");
    assert_eq!((v["drive"].as_str(), v["drive_factor"].as_u64()), (Some("X2"), Some(2)));
    assert_eq!(v["logic"]["Z"], "A");
    assert_eq!(v["model"], "mcml_buf");
    assert_eq!(v["signals"][0]["rails"], serde_json::json!(["A_P", "A_N"]));
    assert_eq!(v["signals"][1]["direction"], "output");
    assert!(v["cdl"].as_str().unwrap().ends_with("buf/mcml_buf_x2.cdl"));
    // The one-row cell of the library buffer (tech/sizes.json): its own
    // name and site, the same schematic and CDL.
    let lib = root().join("cells/buf/mcml_buf.cell").display().to_string();
    let lib_sizes = root().join("tech/sizes.json").display().to_string();
    let o = pemsyn(&["build", "--out", out.to_str().unwrap(), "--sizes", &lib_sizes, "--height", "1", &lib]);
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    let r1: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(out.join("mcml_buf_x2_r1/mcml_buf_x2_r1.json")).unwrap()).unwrap();
    assert_eq!((r1["schematic"].as_str(), r1["site"].as_str(), r1["half_rows"].as_u64()), (Some("mcml_buf_x2"), Some("pemsyn_mcml_r1"), Some(1)));
    assert!(r1["cdl"].as_str().unwrap().ends_with("buf/mcml_buf_x2.cdl"), "{}", r1["cdl"]);
    assert_eq!(2 * r1["height_nm"].as_i64().unwrap(), v["height_nm"].as_i64().unwrap());
    let wrapper = std::fs::read_to_string(out.join("mcml_buf_x2/mcml_buf_x2.v")).unwrap();
    assert!(wrapper.contains("module mcml_buf_x2 (input A_P, input A_N, output Z_P, output Z_N);"), "{wrapper}");
    assert!(wrapper.contains("mcml_buf model (.A_P(A_P), .A_N(A_N), .Z_P(Z_P), .Z_N(Z_N));"), "{wrapper}");
}

#[test]
fn process_view_has_corners_and_drives() {
    let o = pemsyn(&["tech", "--sizes", &sizes()]);
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    let v: serde_json::Value = serde_json::from_slice(&o.stdout).unwrap();
    assert_eq!(v["corners"]["ss"]["liberty"], "slow_1p08V_125C");
    assert_eq!(v["corners"]["ff"]["vdd"], 1.32);
    assert_eq!(v["liberty_corners"], serde_json::json!(["tt", "ss", "ff"]));
    assert_eq!(v["summary_corners"], serde_json::json!(["sf", "fs"]));
    assert_eq!(v["drives"], serde_json::json!({"X1": 1, "X2": 2}));
    assert_eq!(v["layers"]["Metal2"], serde_json::json!([10, 0]));
    assert_eq!(v["rules"]["M1_b"], 0.18);
    let (lo, hi) = (v["finger_min_nm"].as_i64().unwrap(), v["finger_max_nm"].as_i64().unwrap());
    assert!(lo < hi && hi < v["slice"]["half_height_nm"].as_i64().unwrap() / 2, "{lo} {hi}");
    assert_eq!(v["heights"][0]["site"], "pemsyn_mcml");
    assert_eq!(v["heights"][1]["site"], "pemsyn_mcml_r1");
    assert_eq!(v["heights"][0]["height_nm"], 2 * v["heights"][1]["height_nm"].as_i64().unwrap());
}
