// Matching constants of the combined sky130 models (libs.tech/combined/continuous).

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
    }
}
