// Constants of the combined sky130 models (libs.tech/combined/continuous), which signoff and the tables simulate.

/// Vt mismatch of one pfet_g5v0d10v5, in V·µm: sigma = AVT / sqrt(W·L).
/// sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 in models_global.spice.
pub const PFET_G5V0D10V5_AVT: f64 = 12.0e-3;

/// sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 in models_global.spice.
pub const NFET_G5V0D10V5_AVT: f64 = 8.2e-3;

/// Relative IS mismatch of one pnp_05v5_W3p40L3p40 unit: 0.13 times
/// sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is, as the unit's mm_is writes it.
pub const PNP_W3P40_IS_SIGMA: f64 = 0.13 * 1.662e-2;

/// Relative BF mismatch of one unit: 0.45 times sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf.
/// The same draw lowers ISE, so the whole base current moves with it.
pub const PNP_W3P40_BF_SIGMA: f64 = 0.45 * 5.537e-2;

/// Emitter junction and forward transit of one pnp_05v5_W3p40L3p40 unit at tt, from its model card in
/// models_bjt.spice. cje is (7.4079e-16·3.4·3.4 + 9.88e-17·4·3.4) F times sw_func_psd_nw_cj, which
/// models_global.spice sets to sw_psd_nw_cj / 7.3802e-4, and parameters_fet_tt.spice sets sw_psd_nw_cj.
pub const PNP_W3P40_CJE: f64 = (7.4079e-16 * 3.4 * 3.4 + 9.88e-17 * 4.0 * 3.4) * (0.0007408 / 7.3802e-4); // F
pub const PNP_W3P40_VJE: f64 = 0.74; // V
pub const PNP_W3P40_MJE: f64 = 0.3;
pub const PNP_W3P40_FC: f64 = 0.5;
pub const PNP_W3P40_TF: f64 = 6.15385e-10; // s

// MIM CAPACITOR
/// One corner of cap_mim_m3_1, whose capacitance is sw_cap_mim_ca · (W + sw_cap_mim_dw) · (L + sw_cap_mim_dw)
/// in models_capacitors.spice.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MimCorner {
    pub name: &'static str,
    pub area_f_per_um2: f64, // sw_cap_mim_ca
    pub edge_um: f64,        // sw_cap_mim_dw, added to W and to L
}

/// parameters_cap_nom.spice, which the tt, ss and ff sections load.
pub const MIM_TYPICAL: MimCorner = MimCorner { name: "typical", area_f_per_um2: 2e-15, edge_um: 0.15 };

/// parameters_cap_low.spice, which signoff loads for cap = "low". Both terms move down together.
pub const MIM_LOW: MimCorner = MimCorner { name: "low", area_f_per_um2: 2e-15 - 2.2e-16, edge_um: 0.15 - 0.095 };

/// parameters_cap_high.spice.
pub const MIM_HIGH: MimCorner = MimCorner { name: "high", area_f_per_um2: 2e-15 + 2.3e-16, edge_um: 0.15 + 0.095 };

impl MimCorner {
    /// Capacitance in F of one plate of W x L um. Expanded, an area term ca·W·L, a perimeter term
    /// ca·dw·(W + L) and a constant ca·dw².
    pub fn capacitance(&self, width_um: f64, length_um: f64) -> f64 {
        self.area_f_per_um2 * (width_um + self.edge_um) * (length_um + self.edge_um)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn models(file: &str) -> String {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        let path = PathBuf::from(root).join("sky130A/libs.tech/combined/continuous").join(file);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    fn parameter(text: &str, name: &str) -> f64 {
        let line = text
            .lines()
            .find(|line| line.split_whitespace().nth(1) == Some(name))
            .unwrap_or_else(|| panic!("{name} not in the kit"));
        line.split('=').nth(1).unwrap().split(';').next().unwrap().trim().parse().unwrap()
    }

    /// Nominal value and corner shift of `.param NAME = {NOMINAL+corner_factor*SHIFT} + ...`.
    fn corner_parameter(text: &str, name: &str) -> (f64, f64) {
        let line = text
            .lines()
            .find(|line| line.split_whitespace().nth(1) == Some(name))
            .unwrap_or_else(|| panic!("{name} not in the kit"));
        let inside = line.split('{').nth(1).and_then(|rest| rest.split('}').next()).expect("braced value");
        let (nominal, shift) = inside.split_once("+corner_factor*").expect("nominal and shift");
        (nominal.trim().parse().unwrap(), shift.trim().parse().unwrap())
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
    }

    #[test]
    fn mim_corners_match_the_kit() {
        for (file, corner) in
            [("parameters_cap_nom.spice", MIM_TYPICAL), ("parameters_cap_low.spice", MIM_LOW), ("parameters_cap_high.spice", MIM_HIGH)]
        {
            // every section of the library sets corner_factor = 1
            let text = models(file);
            let (nominal, shift) = corner_parameter(&text, "sw_cap_mim_ca");
            assert!(close(nominal + shift, corner.area_f_per_um2), "{file}: ca {nominal} + {shift}");
            let (nominal, shift) = corner_parameter(&text, "sw_cap_mim_dw");
            assert!(close(1e6 * (nominal + shift), corner.edge_um), "{file}: dw {nominal} + {shift}");
        }

        // the device's own form
        let capacitors = models("models_capacitors.spice");
        let device = capacitors.split(".subckt  sky130_fd_pr__cap_mim_m3_1 ").nth(1).expect("cap_mim_m3_1 in the kit");
        let device = device.split(".ends").next().unwrap();
        assert!(device.contains("wc = {w+sw_cap_mim_dw*1e6}"), "{device}");
        assert!(device.contains("lc = {l+sw_cap_mim_dw*1e6}"), "{device}");
        assert!(device.contains("carea = {sw_cap_mim_ca*wc*lc*("), "{device}");
        assert!(device.contains("c1 c0  c1 c = {carea}"), "{device}");
    }

    #[test]
    fn mim_plate_by_hand() {
        // 2 fF/um2 * 10.15 um * 10.15 um = 206.045 fF; 1.78 fF/um2 * 10.055 um * 10.055 um = 179.963 fF
        assert!((MIM_TYPICAL.capacitance(10.0, 10.0) - 206.045e-15).abs() < 1e-18);
        assert!((MIM_LOW.capacitance(10.0, 10.0) - 179.963e-15).abs() < 1e-18);
        assert!(close(MIM_LOW.capacitance(10.0, 12.0), MIM_LOW.capacitance(12.0, 10.0)));
        assert!(MIM_LOW.capacitance(10.0, 10.0) < MIM_TYPICAL.capacitance(10.0, 10.0));
        assert!(MIM_HIGH.capacitance(10.0, 10.0) > MIM_TYPICAL.capacitance(10.0, 10.0));
    }

    #[test]
    fn constants_match_the_kit() {
        let global = models("models_global.spice");
        assert_eq!(parameter(&global, "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"), PFET_G5V0D10V5_AVT);
        assert_eq!(parameter(&global, "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"), NFET_G5V0D10V5_AVT);
        let is = parameter(&global, "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is");
        let bf = parameter(&global, "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf");
        assert_eq!(0.13 * is, PNP_W3P40_IS_SIGMA);
        assert_eq!(0.45 * bf, PNP_W3P40_BF_SIGMA);

        // the unit's own scale factors
        let bjt = models("models_bjt.spice");
        let unit = bjt.split(".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40").nth(1).expect("unit in the kit");
        assert!(unit.contains("mm_bf = {0.45*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf*"));
        assert!(unit.contains("mm_is = {0.13*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*"));
        let card = unit.split(".ends").next().unwrap();
        for text in ["cje = '(7.4079e-16*3.4*3.4+9.88e-17*4*3.4)*sw_func_psd_nw_cj'", "fc = 0.5 ", "mje = 0.3 ", "vje = 0.74 ",
            "tf = 6.15385e-010 ", "xtf = 0"]
        {
            assert!(card.contains(text), "{text} not in the unit's model card");
        }
        assert!(global.contains("sw_func_psd_nw_cj = {sw_psd_nw_cj/7.3802e-4}"));
        assert!(models("parameters_fet_tt.spice").contains(".param sw_psd_nw_cj = {0.0007408+corner_factor*0.0}"));
        // 9.90721 fF times 1.003767
        assert!((PNP_W3P40_CJE - 9.94453e-15).abs() < 1e-20, "{PNP_W3P40_CJE}");
    }
}
