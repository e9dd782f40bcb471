//! Process facts that are not a cell's: the kit's simulation corners, the
//! corners the library is checked and published at, and the supply and
//! bias nets every cell shares. Defined here once; `pemsyn tech` prints them
//! for the Python, Tcl and Make side (see `docs/views.md`).

/// One simulation corner of the kit's lv MOS models.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    /// Section of `cornerMOSlv.lib`.
    pub models: &'static str,
    pub temp_c: f64,
    pub vdd: f64,
    /// The kit's Liberty corner name, where the kit publishes one, so a flow
    /// picks our files the way it picks the kit's.
    pub liberty: Option<&'static str>,
}

/// Every corner the sizing simulates: the kit's three published corners
/// (typical, slow at 125 C, fast at -40 C, with the supply of the kit's
/// Liberty names) and the two skewed corners at nominal supply.
pub const CORNERS: [Corner; 5] = [
    Corner { name: "tt", models: "mos_tt", temp_c: 25.0, vdd: 1.20, liberty: Some("typ_1p20V_25C") },
    Corner { name: "ss", models: "mos_ss", temp_c: 125.0, vdd: 1.08, liberty: Some("slow_1p08V_125C") },
    Corner { name: "ff", models: "mos_ff", temp_c: -40.0, vdd: 1.32, liberty: Some("fast_1p32V_m40C") },
    Corner { name: "sf", models: "mos_sf", temp_c: 25.0, vdd: 1.20, liberty: None },
    Corner { name: "fs", models: "mos_fs", temp_c: 25.0, vdd: 1.20, liberty: None },
];

/// Corners at which CI verifies the sizing table (the electrical benches of
/// spice/) and the upset bench measures the latches and flip-flops.
pub const CHECK_CORNERS: [&str; 2] = ["tt", "ss"];

/// Corners at which the extracted cells are model-checked and the library
/// publishes Liberty and full datasheet tables: every corner the kit
/// publishes its Liberty at, in `CORNERS` order, so a flow picks our files
/// by the kit's names.
pub fn liberty_corners() -> Vec<&'static str> {
    CORNERS.iter().filter(|c| c.liberty.is_some()).map(|c| c.name).collect()
}

/// The other corners (the skewed ones at nominal supply): the extracted
/// cells are model-checked there too, and each datasheet summarizes them.
pub fn summary_corners() -> Vec<&'static str> {
    CORNERS.iter().filter(|c| c.liberty.is_none()).map(|c| c.name).collect()
}

/// Supply nets of every cell; they reach it by abutment on the Metal1 rails.
pub const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

/// Bias nets of every cell: the tail gate (Vn) and load gate (Vp) tracks,
/// driven by the bias cell and reaching every other cell by abutment.
pub const BIAS_NETS: [&str; 2] = ["VN", "VP"];
