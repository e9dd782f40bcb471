//! Rule table: every width, space, enclosure and pitch pemsyn draws with,
//! read at run time from the kit itself.
//!
//! Sources, all under `$PDK_ROOT/ihp-sg13g2`:
//! * `libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`, with
//!   `libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json` merged
//!   over it key by key, exactly as the kit's `run_drc.py` does;
//! * `libs.tech/klayout/tech/drc/rule_decks/layers_def.drc` for GDS layer and
//!   datatype numbers;
//! * `libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef` for the routing-track
//!   pitches of the block router, so that our cells are pitch-matched to it.
//!
//! [`Tech`] turns the raw values into the derived quantities the generator
//! needs (wire widths, via pads, track pitches). Geometry code never types a
//! micron value: it asks [`Tech`].

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

/// Database unit: one nanometre. GDS is written with 1 nm per unit.
pub type Nm = i64;

/// Nanometres per micron, the unit conversion between the kit's JSON and [`Nm`].
pub const NM_PER_UM: f64 = 1000.0;

#[derive(Debug)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}
impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

pub fn err<T>(msg: impl Into<String>) -> Result<T> {
    Err(Error(msg.into()))
}

/// Where the kits are when `PDK_ROOT` is not set.
pub const DEFAULT_PDK_ROOT: &str = "/opt/pdk";

/// Paths into the process kit.
#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    /// The kit under `$PDK_ROOT/ihp-sg13g2`, with `$PDK_ROOT` defaulting to
    /// where the image installs the kits, as the README says.
    pub fn from_env() -> Result<Kit> {
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| DEFAULT_PDK_ROOT.into());
        Kit::at(Path::new(&pdk_root).join("ihp-sg13g2"))
    }

    pub fn at(root: impl Into<PathBuf>) -> Result<Kit> {
        let root = root.into();
        if !root.is_dir() {
            return err(format!("{}: kit folder not found", root.display()));
        }
        Ok(Kit { root })
    }

    pub fn rule_default_json(&self) -> PathBuf {
        self.root.join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    }
    pub fn rule_mod_json(&self) -> PathBuf {
        self.root.join("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
    }
    pub fn layers_def(&self) -> PathBuf {
        self.root.join("libs.tech/klayout/tech/drc/rule_decks/layers_def.drc")
    }
    pub fn tech_lef(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    }
    pub fn stdcell_lef(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    }
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|e| Error(format!("{}: cannot read: {e}", path.display())))
}

/// The kit's DRC rule values in microns, keyed as in the JSON (`M1_b`, `Cnt_c`, ...).
#[derive(Clone, Debug)]
pub struct RuleTable {
    values: BTreeMap<String, f64>,
    /// Where the values came from, for error messages.
    sources: String,
}

impl RuleTable {
    pub fn load(kit: &Kit) -> Result<RuleTable> {
        let mut values = BTreeMap::new();
        let default = kit.rule_default_json();
        let modified = kit.rule_mod_json();
        Self::merge(&default, &mut values)?;
        Self::merge(&modified, &mut values)?;
        Ok(RuleTable { values, sources: format!("{} (merged with {})", default.display(), modified.display()) })
    }

    /// Later files override earlier ones key by key, as in `run_drc.py`.
    fn merge(path: &Path, values: &mut BTreeMap<String, f64>) -> Result<()> {
        let text = read(path)?;
        let json: serde_json::Value =
            serde_json::from_str(&text).map_err(|e| Error(format!("{}: not valid JSON: {e}", path.display())))?;
        let rules = json
            .get("drc_rules")
            .and_then(|r| r.as_object())
            .ok_or_else(|| Error(format!("{}: no \"drc_rules\" object", path.display())))?;
        for (k, v) in rules {
            // Some entries are prose ("No value"); only numbers are rules we can draw with.
            if let Some(x) = v.as_f64() {
                values.insert(k.clone(), x);
            }
        }
        Ok(())
    }

    pub fn um(&self, key: &str) -> Result<f64> {
        self.values
            .get(key)
            .copied()
            .ok_or_else(|| Error(format!("{}: rule key \"{key}\" not found", self.sources)))
    }

    /// A length rule in nanometres.
    pub fn nm(&self, key: &str) -> Result<Nm> {
        Ok((self.um(key)? * NM_PER_UM).round() as Nm)
    }

    pub fn len(&self) -> usize {
        self.values.len()
    }

    /// Every rule, by key, in microns.
    pub fn iter(&self) -> impl Iterator<Item = (&String, &f64)> {
        self.values.iter()
    }

    #[cfg(test)]
    pub fn from_pairs(pairs: &[(&str, f64)]) -> RuleTable {
        RuleTable {
            values: pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect(),
            sources: "test table".into(),
        }
    }
}

/// GDS (layer, datatype) per kit layer name such as `metal1_drw` or `metal1_text`.
#[derive(Clone, Debug, Default)]
pub struct LayerMap {
    map: BTreeMap<String, (i16, i16)>,
    source: String,
}

impl LayerMap {
    pub fn load(kit: &Kit) -> Result<LayerMap> {
        let path = kit.layers_def();
        let text = read(&path)?;
        let mut map = BTreeMap::new();
        // Lines look like `metal1_drw = get_polygons(8, 0)` or `metal1_text = labels(8, 25)`.
        for line in text.lines() {
            let Some((name, rhs)) = line.split_once('=') else { continue };
            let rhs = rhs.trim();
            let args = ["get_polygons(", "labels("].iter().find_map(|f| rhs.strip_prefix(f));
            let Some(args) = args.and_then(|a| a.strip_suffix(')')) else { continue };
            let nums: Vec<&str> = args.split(',').map(str::trim).collect();
            if let [l, d] = nums[..] {
                if let (Ok(l), Ok(d)) = (l.parse(), d.parse()) {
                    map.insert(name.trim().to_string(), (l, d));
                }
            }
        }
        if map.is_empty() {
            return err(format!("{}: no layer definitions found", path.display()));
        }
        Ok(LayerMap { map, source: path.display().to_string() })
    }

    /// Every (layer, datatype) the kit's DRC deck defines.
    pub fn all(&self) -> Vec<(i16, i16)> {
        let mut v: Vec<(i16, i16)> = self.map.values().copied().collect();
        v.sort();
        v.dedup();
        v
    }

    pub fn get(&self, name: &str) -> Result<(i16, i16)> {
        self.map.get(name).copied().ok_or_else(|| Error(format!("{}: layer \"{name}\" not defined", self.source)))
    }
}

/// Routing-track pitch per metal from the kit's technology LEF, in nm.
fn lef_pitches(kit: &Kit) -> Result<BTreeMap<String, Nm>> {
    let path = kit.tech_lef();
    let text = read(&path)?;
    let mut out = BTreeMap::new();
    let mut layer: Option<String> = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["LAYER", name, ..] => layer = Some(name.to_string()),
            ["END", ..] => layer = None,
            ["PITCH", p, ..] => {
                if let Some(l) = &layer {
                    let um: f64 =
                        p.parse().map_err(|_| Error(format!("{}: bad PITCH \"{p}\" in LAYER {l}", path.display())))?;
                    out.insert(l.clone(), (um * NM_PER_UM).round() as Nm);
                }
            }
            _ => {}
        }
    }
    Ok(out)
}

/// The kit's standard-cell row, read from its cell LEF: the height of a
/// cell (its CoreSite) and the width of the Metal1 rail centred on the row
/// edge (the VSS port of the first cell), in nm. Our cells abut the kit's
/// rows, so both are facts of the kit, not choices.
fn kit_row(kit: &Kit) -> Result<(Nm, Nm)> {
    let path = kit.stdcell_lef();
    let text = read(&path)?;
    let um = |w: &str| -> Result<Nm> {
        w.parse::<f64>().map(|v| (v * NM_PER_UM).round() as Nm).map_err(|_| Error(format!("{}: bad number \"{w}\"", path.display())))
    };
    let (mut height, mut in_vss) = (None, false);
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["SIZE", _, "BY", h, ..] if height.is_none() => height = Some(um(h)?),
            ["PIN", "VSS", ..] => in_vss = true,
            ["END", "VSS", ..] => in_vss = false,
            ["RECT", _, y0, _, y1, ..] if in_vss => {
                if let Some(h) = height {
                    return Ok((h, um(y1)? - um(y0)?));
                }
            }
            _ => {}
        }
    }
    err(format!("{}: no cell with a SIZE and a VSS port rectangle", path.display()))
}

/// Round up to the manufacturing grid.
pub fn snap_up(x: Nm, grid: Nm) -> Nm {
    (x + grid - 1).div_euclid(grid) * grid
}

/// A metal layer as the router and writers see it.
#[derive(Clone, Debug)]
pub struct Metal {
    /// Kit layer name, as in LEF and documentation (`Metal2`).
    pub name: String,
    pub drw: (i16, i16),
    pub pin: (i16, i16),
    pub text: (i16, i16),
    pub min_width: Nm,
    pub min_space: Nm,
    /// Minimum area in nm².
    pub min_area: i128,
}

/// A cut layer between metal `n` (below) and `n+1` (above).
#[derive(Clone, Debug)]
pub struct Via {
    pub name: String,
    pub drw: (i16, i16),
    pub width: Nm,
    pub space: Nm,
    /// Lower-metal enclosure on the sides and at the ends.
    pub enc_below: Nm,
    pub endcap_below: Nm,
    /// Upper-metal enclosure on the sides and at the ends.
    pub enc_above: Nm,
    pub endcap_above: Nm,
}

/// Derived technology: every quantity the generator uses, in nm.
#[derive(Clone, Debug)]
pub struct Tech {
    pub grid: Nm,
    /// The rule table everything here is derived from, for the process view.
    pub rules: RuleTable,
    // FEOL
    pub activ: (i16, i16),
    pub gatpoly: (i16, i16),
    pub cont: (i16, i16),
    pub psd: (i16, i16),
    pub nwell: (i16, i16),
    pub salblock: (i16, i16),
    pub extblock: (i16, i16),
    pub polyres: (i16, i16),
    pub act_space: Nm,
    pub gat_width: Nm,
    pub gat_space: Nm,
    pub gat_endcap: Nm,
    pub gat_space_act: Nm,
    pub cnt_width: Nm,
    pub cnt_space: Nm,
    pub cnt_act_enc: Nm,
    pub cnt_gat_enc: Nm,
    /// Contact on GatPoly to Activ.
    pub cnt_gat_space_act: Nm,
    /// Contact on Activ to GatPoly.
    pub cnt_act_space_gat: Nm,
    pub m1_cnt_endcap: Nm,
    pub psd_space: Nm,
    pub psd_enc_pact_nwell: Nm,
    pub psd_enc_pact_pwell: Nm,
    pub psd_space_nact_pwell: Nm,
    pub psd_space_nact_nwell: Nm,
    pub psd_enc_pgate: Nm,
    pub psd_space_ngate: Nm,
    pub psd_over_pcnt: Nm,
    pub nw_enc_ntie: Nm,
    pub nw_space_ptie: Nm,
    // rppd poly resistor
    pub rppd_min_width: Nm,
    pub rppd_psd_enc: Nm,
    /// SalBlock to the resistor's contacts: the minimum and the maximum.
    pub rppd_sal_to_cnt: Nm,
    pub rppd_ext_enc: Nm,
    pub sal_space: Nm,
    pub sal_ext: Nm,
    pub sal_space_unrelated: Nm,
    pub ext_space: Nm,
    pub ext_space_psd: Nm,
    // BEOL: index 0 is Metal1.
    pub metals: Vec<Metal>,
    /// Index 0 is Via1 (between Metal1 and Metal2).
    pub vias: Vec<Via>,
    /// Kit routing-track pitch per metal (index 0 is Metal1).
    pub track_pitch: Vec<Nm>,
    /// Space to a Metal1 line wider than M1.e_w over a parallel run longer than M1.e_cr (a rail).
    pub m1_wide_space: Nm,
    pub nw_enc_pact: Nm,
    pub nw_space_nact: Nm,
    /// Minimum pSD area, nm².
    pub psd_min_area: i128,
    /// Height of the kit's standard-cell row (CoreSite) and width of its
    /// Metal1 rails (`kit_row`).
    pub kit_row_height: Nm,
    pub kit_rail_width: Nm,
    /// Every layer the kit's DRC deck reads (layers_def.drc): a layer not
    /// among them is one no kit rule checks (a kit cell's outline).
    pub deck_layers: Vec<(i16, i16)>,
}

/// Number of metals pemsyn draws on: Metal1 to Metal5 are the thin metals
/// of SG13G2; the thick top metals are left to the chip.
pub const METALS: usize = 5;

impl Tech {
    pub fn load(kit: &Kit) -> Result<Tech> {
        let rules = RuleTable::load(kit)?;
        let layers = LayerMap::load(kit)?;
        let pitches = lef_pitches(kit)?;
        Tech::from_tables(&rules, layers, &pitches, &kit.tech_lef(), kit_row(kit)?)
    }

    pub fn from_tables(
        r: &RuleTable,
        layers: LayerMap,
        pitches: &BTreeMap<String, Nm>,
        lef: &Path,
        (kit_row_height, kit_rail_width): (Nm, Nm),
    ) -> Result<Tech> {
        let area = |k: &str| -> Result<i128> { Ok((r.um(k)? * NM_PER_UM * NM_PER_UM).round() as i128) };
        let mut metals = Vec::new();
        let mut vias = Vec::new();
        let mut track_pitch = Vec::new();
        for n in 1..=METALS {
            let (w, s, a) = if n == 1 { ("M1_a", "M1_b", "M1_d") } else { ("Mn_a", "Mn_b", "Mn_d") };
            let lname = format!("metal{n}");
            let name = format!("Metal{n}");
            metals.push(Metal {
                drw: layers.get(&format!("{lname}_drw"))?,
                pin: layers.get(&format!("{lname}_pin"))?,
                text: layers.get(&format!("{lname}_text"))?,
                min_width: r.nm(w)?,
                min_space: r.nm(s)?,
                min_area: area(a)?,
                name: name.clone(),
            });
            let pitch = *pitches
                .get(&name)
                .ok_or_else(|| Error(format!("{}: no PITCH for LAYER {name}", lef.display())))?;
            track_pitch.push(pitch);
        }
        for n in 1..METALS {
            let (w, s, c, c1) =
                if n == 1 { ("V1_a", "V1_b", "V1_c", "V1_c1") } else { ("Vn_a", "Vn_b", "Vn_c", "Vn_c1") };
            vias.push(Via {
                name: format!("Via{n}"),
                drw: layers.get(&format!("via{n}_drw"))?,
                width: r.nm(w)?,
                space: r.nm(s)?,
                enc_below: r.nm(c)?,
                endcap_below: r.nm(c1)?,
                enc_above: r.nm("Mn_c")?,
                // The JSON has no separate key for the upper-metal endcap
                // (rules M2.c1 ... M5.c1); the kit deck checks it with the same
                // value as the lower-metal endcap Vn.c1.
                endcap_above: r.nm("Vn_c1")?,
            });
        }
        let deck_layers = layers.all();
        let t = Tech {
            deck_layers,
            grid: r.nm("grid")?,
            rules: r.clone(),
            activ: layers.get("activ_drw")?,
            gatpoly: layers.get("gatpoly_drw")?,
            cont: layers.get("cont_drw")?,
            psd: layers.get("psd_drw")?,
            nwell: layers.get("nwell_drw")?,
            salblock: layers.get("salblock_drw")?,
            extblock: layers.get("extblock_drw")?,
            polyres: layers.get("polyres_drw")?,
            act_space: r.nm("Act_b")?,
            gat_width: r.nm("Gat_a")?,
            gat_space: r.nm("Gat_b")?,
            gat_endcap: r.nm("Gat_c")?,
            gat_space_act: r.nm("Gat_d")?,
            cnt_width: r.nm("Cnt_a")?,
            cnt_space: r.nm("Cnt_b")?,
            cnt_act_enc: r.nm("Cnt_c")?,
            cnt_gat_enc: r.nm("Cnt_d")?,
            cnt_gat_space_act: r.nm("Cnt_e")?,
            cnt_act_space_gat: r.nm("Cnt_f")?,
            m1_cnt_endcap: r.nm("M1_c1")?,
            psd_space: r.nm("pSD_b")?,
            psd_enc_pact_nwell: r.nm("pSD_c")?,
            psd_enc_pact_pwell: r.nm("pSD_c1")?,
            psd_space_nact_pwell: r.nm("pSD_d")?,
            psd_space_nact_nwell: r.nm("pSD_d1")?,
            psd_enc_pgate: r.nm("pSD_i")?,
            psd_space_ngate: r.nm("pSD_j")?,
            psd_over_pcnt: r.nm("Cnt_g2")?,
            nw_enc_ntie: r.nm("NW_e")?,
            nw_space_ptie: r.nm("NW_f")?,
            rppd_min_width: r.nm("Rppd_a")?,
            rppd_psd_enc: r.nm("Rppd_b")?,
            rppd_sal_to_cnt: r.nm("Rppd_c")?,
            rppd_ext_enc: r.nm("Rppd_d")?,
            sal_space: r.nm("Sal_b")?,
            sal_ext: r.nm("Sal_c")?,
            sal_space_unrelated: r.nm("Sal_d")?,
            ext_space: r.nm("EXTB_b")?,
            ext_space_psd: r.nm("EXTB_c")?,
            metals,
            vias,
            track_pitch,
            m1_wide_space: r.nm("M1_e")?,
            nw_enc_pact: r.nm("NW_c")?,
            nw_space_nact: r.nm("NW_d")?,
            psd_min_area: area("pSD_k")?,
            kit_row_height,
            kit_rail_width,
        };
        t.check_pitches(lef)?;
        Ok(t)
    }

    /// Metal `n` (1-based, as the kit names it).
    pub fn metal(&self, n: usize) -> &Metal {
        &self.metals[n - 1]
    }
    /// Via `n` joins Metal `n` and Metal `n+1`.
    pub fn via(&self, n: usize) -> &Via {
        &self.vias[n - 1]
    }

    pub fn snap(&self, x: Nm) -> Nm {
        snap_up(x, self.grid)
    }

    /// Width of a routed wire on metal `n`: wide enough to hold the vias on
    /// either side with their side enclosure.
    pub fn wire_width(&self, n: usize) -> Nm {
        let mut w = self.metal(n).min_width;
        if n > 1 {
            let v = self.via(n - 1);
            w = w.max(v.width + 2 * v.enc_above);
        }
        if n < METALS {
            let v = self.via(n);
            w = w.max(v.width + 2 * v.enc_below);
        }
        self.snap(w)
    }

    /// Length of a metal-`n` via landing along the wire: the via plus its endcap
    /// enclosure at both ends.
    pub fn via_pad_len(&self, n: usize) -> Nm {
        let mut l = 0;
        if n > 1 {
            let v = self.via(n - 1);
            l = l.max(v.width + 2 * v.endcap_above);
        }
        if n < METALS {
            let v = self.via(n);
            l = l.max(v.width + 2 * v.endcap_below);
        }
        self.snap(l)
    }

    /// The smallest legal centre-to-centre track pitch on metal `n`, from
    /// wire width and space and from via width and space.
    pub fn derived_pitch(&self, n: usize) -> Nm {
        let m = self.metal(n);
        let mut p = self.wire_width(n) + m.min_space;
        if n < METALS {
            let v = self.via(n);
            p = p.max(v.width + v.space);
        }
        if n > 1 {
            let v = self.via(n - 1);
            p = p.max(v.width + v.space);
        }
        self.snap(p)
    }

    /// Our cells sit on the block router's tracks; that is only legal if the
    /// kit's LEF pitch is at least the pitch its own rules require.
    fn check_pitches(&self, lef: &Path) -> Result<()> {
        for n in 1..=METALS {
            if self.track_pitch[n - 1] < self.derived_pitch(n) {
                return err(format!(
                    "{}: Metal{n} PITCH {} nm is below the {} nm the DRC rules require",
                    lef.display(),
                    self.track_pitch[n - 1],
                    self.derived_pitch(n)
                ));
            }
        }
        Ok(())
    }

    /// Contacted-gate pitch: gate, two contact-to-gate spaces and a contact.
    pub fn contacted_gate_pitch(&self, l: Nm) -> Nm {
        self.snap(l + 2 * self.cnt_act_space_gat + self.cnt_width)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::from_env().expect("tests need PDK_ROOT with ihp-sg13g2")
    }

    #[test]
    fn loads_all_kit_rules() {
        let r = RuleTable::load(&kit()).unwrap();
        assert!(r.len() > 300, "only {} rules read", r.len());
        assert_eq!(r.nm("M1_b").unwrap(), 180);
        assert_eq!(r.nm("grid").unwrap(), 5);
    }

    #[test]
    fn derives_pitches_from_rules() {
        let t = Tech::load(&kit()).unwrap();
        // Metal2: 0.19 via + 2 x 0.005 enclosure = 0.20 wire, + 0.21 space.
        assert_eq!(t.wire_width(2), 200);
        assert_eq!(t.derived_pitch(2), 410);
        for n in 1..=METALS {
            assert!(t.track_pitch[n - 1] >= t.derived_pitch(n));
            assert_eq!(t.derived_pitch(n) % t.grid, 0);
        }
        assert_eq!(t.metal(1).drw, (8, 0));
        assert_eq!(t.metal(3).text, (30, 25));
        // The kit's row: 3.78 um high, 0.44 um Metal1 rails.
        assert_eq!((t.kit_row_height, t.kit_rail_width), (3780, 440));
    }

    #[test]
    fn missing_key_names_key_and_file() {
        let r = RuleTable::from_pairs(&[("grid", 0.005)]);
        let e = r.nm("Cnt_a").unwrap_err().0;
        assert!(e.contains("Cnt_a") && e.contains("test table"), "{e}");
    }

    #[test]
    fn missing_kit_names_path() {
        let e = Kit::at("/nonexistent/ihp-sg13g2").unwrap_err().0;
        assert!(e.contains("/nonexistent/ihp-sg13g2"), "{e}");
    }

    #[test]
    fn missing_rule_file_names_path() {
        let dir = std::env::temp_dir().join("pemsyn_empty_kit");
        std::fs::create_dir_all(&dir).unwrap();
        let e = RuleTable::load(&Kit::at(&dir).unwrap()).unwrap_err().0;
        assert!(e.contains("sg13g2_tech_default.json"), "{e}");
    }
}
