//! LEF from pemsyn is read by OpenROAD, and the lef21 repair is still needed.
mod common;
use common::*;
use std::process::Command;

fn openroad_reads(lefs: &[&std::path::Path]) -> (bool, String) {
    let tech = std::env::var("PDK_ROOT").expect("PDK_ROOT") + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
    let mut tcl = format!("read_lef {tech}\n");
    for l in lefs {
        tcl += &format!("read_lef {}\n", l.display());
    }
    tcl += "puts \"MASTERS [llength [[lindex [[ord::get_db] getLibs] end] getMasters]]\"\n";
    let dir = lefs[0].parent().unwrap();
    let script = dir.join("read.tcl");
    std::fs::write(&script, tcl).unwrap();
    let o = Command::new("openroad").args(["-no_init", "-exit", script.to_str().unwrap()]).output().expect("run openroad");
    let log = String::from_utf8_lossy(&o.stdout).to_string() + &String::from_utf8_lossy(&o.stderr);
    let clean = o.status.success() && !log.contains("ERROR") && !log.contains("Error");
    (clean, log)
}

#[test]
fn openroad_reads_site_and_cell_lef() {
    let d = scratch("lef_or");
    let site = d.join("site.lef");
    assert!(pemsyn(&["site", "--out", site.to_str().unwrap()]).status.success());
    let o = pemsyn(&["build", "--out", d.to_str().unwrap(), "--sizes", &sizes(), &buffer()]);
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    let cell = d.join("mcml_buf_x1/mcml_buf_x1.lef");
    let (ok, log) = openroad_reads(&[&site, &cell]);
    assert!(ok && log.contains("MASTERS 1"), "{log}");
}

#[test]
fn raw_lef21_text_is_rejected_and_repaired_text_is_read() {
    use lef21::*;
    let mut lib = LefLibrary::new();
    lib.sites.push(LefSite {
        name: "s".into(),
        class: LefSiteClass::Core,
        size: (rust_decimal::Decimal::new(48, 2), rust_decimal::Decimal::new(756, 2)),
        symmetry: None,
        row_pattern: Default::default(),
    });
    lib.macros.push(LefMacro { name: "m".into(), site: Some("s".into()), ..LefMacro::new("m") });
    let raw = lib.to_string().unwrap();
    let d = scratch("lef_raw");
    let (rawf, fixed) = (d.join("raw.lef"), d.join("fixed.lef"));
    std::fs::write(&rawf, &raw).unwrap();
    std::fs::write(&fixed, pemsyn::write::repair_lef21(&raw)).unwrap();
    let (ok_raw, _) = openroad_reads(&[&rawf]);
    assert!(!ok_raw, "lef21 output is accepted as is: drop repair_lef21");
    let (ok_fixed, log) = openroad_reads(&[&fixed]);
    assert!(ok_fixed && log.contains("MASTERS 1"), "{log}");
}
