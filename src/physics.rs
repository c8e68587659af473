pub const BOLTZMANN: f64 = 1.380_649e-23; // J/K
pub const ELECTRON_CHARGE: f64 = 1.602_176_634e-19; // C
pub const ZERO_CELSIUS: f64 = 273.15; // K

pub fn kelvin(celsius: f64) -> f64 {
    celsius + ZERO_CELSIUS
}

pub fn thermal_voltage(kelvin: f64) -> f64 {
    BOLTZMANN * kelvin / ELECTRON_CHARGE
}

/// ΔVEB of two junctions at current-density ratio `ratio`, ideality 1.
pub fn delta_veb(kelvin: f64, ratio: f64) -> f64 {
    thermal_voltage(kelvin) * ratio.ln()
}

/// ΔVEB with the ideality factor of the kit's PNP.
pub fn delta_veb_with_ideality(kelvin: f64, ratio: f64, ideality: f64) -> f64 {
    ideality * delta_veb(kelvin, ratio)
}

/// ΔVEB per kelvin, which is also one degree of ΔVEB in volts.
pub fn delta_veb_slope(ratio: f64) -> f64 {
    BOLTZMANN / ELECTRON_CHARGE * ratio.ln()
}

/// Smallest hold capacitance whose kT/C noise stays under half an LSB,
/// C > 4kT / V_LSB², with the LSB one degree of ΔVEB.
pub fn ktc_bound(kelvin: f64, ratio: f64) -> f64 {
    let lsb = delta_veb_slope(ratio);
    4.0 * BOLTZMANN * kelvin / (lsb * lsb)
}

pub fn ktc_noise(kelvin: f64, capacitance: f64) -> f64 {
    (BOLTZMANN * kelvin / capacitance).sqrt()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance
    }

    // HAND CALCULATIONS
    #[test]
    fn thermal_voltage_at_300_kelvin() {
        // 1.380649e-23 * 300 / 1.602176634e-19 = 25.852 mV
        assert!(close(thermal_voltage(300.0), 25.852e-3, 0.001e-3));
    }

    #[test]
    fn delta_veb_at_27_celsius() {
        // 25.865 mV * ln 64 = 25.865 mV * 4.1589 = 107.57 mV
        let value = delta_veb(300.15, 64.0);
        assert!(close(value, 107.57e-3, 0.01e-3), "{value}");
    }

    #[test]
    fn delta_veb_follows_the_ratio() {
        // doubling the ratio adds VT ln 2, so a swapped ratio or a factor of 2 shows
        let step = delta_veb(300.15, 128.0) - delta_veb(300.15, 64.0);
        assert!(close(step, thermal_voltage(300.15) * 2f64.ln(), 1e-12));
        assert!(delta_veb(300.15, 8.0) < delta_veb(300.15, 64.0));
    }

    #[test]
    fn swing_over_0_to_100_celsius() {
        let swing = delta_veb(kelvin(100.0), 64.0) - delta_veb(kelvin(0.0), 64.0);
        assert!(close(swing, 35.84e-3, 0.01e-3), "{swing}");
    }

    #[test]
    fn one_degree_of_delta_veb() {
        assert!(close(delta_veb_slope(64.0), 0.35838e-3, 0.00001e-3));
    }

    #[test]
    fn ktc_bound_at_100_celsius() {
        // 4 * 1.380649e-23 * 373.15 / (0.35838e-3)^2 = 160.4 fF
        let bound = ktc_bound(373.15, 64.0);
        assert!(close(bound, 160.4e-15, 0.1e-15), "{bound}");
        assert!(close(ktc_bound(300.15, 64.0), 129.0e-15, 0.1e-15));
    }

    #[test]
    fn ktc_noise_of_one_picofarad() {
        // sqrt(1.380649e-23 * 300 / 1e-12) = 64.36 uV
        assert!(close(ktc_noise(300.0, 1e-12), 64.36e-6, 0.01e-6));
    }
}
