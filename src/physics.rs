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

/// Least capacitance on each of the two hold nodes. The sampled ΔVEB is their difference, whose
/// kT/C noise power is the sum of both, so each node needs twice the bound of one.
pub fn hold_capacitance_bound(kelvin: f64, ratio: f64) -> f64 {
    2.0 * ktc_bound(kelvin, ratio)
}

pub fn ktc_noise(kelvin: f64, capacitance: f64) -> f64 {
    (BOLTZMANN * kelvin / capacitance).sqrt()
}

// MISMATCH
/// Vt sigma of one device of gate area W·L, from the Pelgrom coefficient in V·µm.
pub fn pelgrom_sigma(coefficient: f64, width_um: f64, length_um: f64) -> f64 {
    coefficient / (width_um * length_um).sqrt()
}

/// Relative sigma of the current ratio of two groups of `units_a` and `units_b` equal units,
/// each unit with relative current sigma `unit_sigma`.
pub fn ratio_sigma(unit_sigma: f64, units_a: f64, units_b: f64) -> f64 {
    unit_sigma * (1.0 / units_a + 1.0 / units_b).sqrt()
}

/// ΔVEB error in degrees for a relative error `epsilon` of the current-density ratio,
/// with one degree taken as (k/q) ln(ratio), as the benches count it.
pub fn ratio_error_degrees(kelvin: f64, ratio: f64, ideality: f64, epsilon: f64) -> f64 {
    ideality * thermal_voltage(kelvin) * (1.0 + epsilon).ln() / delta_veb_slope(ratio)
}

// BOOST
/// Boosted VGS of the switch during track.
///
/// The boost capacitor `boost` is charged to VDD with the top-plate parasitic `top` (to ground) charged
/// with it. The top plate is joined to the gate, whose capacitance `gate` faces the channel at `vin`, and then
/// the bottom plate moves from ground to `vin`. With `top` = 0 this is VDD·Cb/(Cb + Cp).
pub fn boosted_vgs(vdd: f64, vin: f64, boost: f64, gate: f64, top: f64) -> f64 {
    (vdd * (boost + top) - vin * top) / (boost + top + gate)
}

// NOISE
/// Channel thermal noise factor of a long MOS device in saturation.
pub const LONG_CHANNEL_GAMMA: f64 = 2.0 / 3.0;

/// Noise power that a switch leaves on its hold capacitor `hold`, from its emitter node of capacitance
/// `emitter`: kT·Ce/(Ch·(Ce + Ch)), independent of its resistance while the emitter's own pole is far slower.
pub fn switch_noise_power(kelvin: f64, emitter: f64, hold: f64) -> f64 {
    BOLTZMANN * kelvin * emitter / (hold * (emitter + hold))
}

/// Shot noise of a PNP whose emitter drives both capacitors: 2qIE into nVT/IE, so n·kT/(2·C).
pub fn emitter_noise_power(kelvin: f64, ideality: f64, capacitance: f64) -> f64 {
    ideality * BOLTZMANN * kelvin / (2.0 * capacitance)
}

/// Channel noise of the mirror output that feeds the emitter, 4kT·γ·gm into nVT/IE:
/// kT·γ·(gm/ID)·n·VT / C.
pub fn mirror_noise_power(kelvin: f64, gm_over_id: f64, ideality: f64, capacitance: f64) -> f64 {
    BOLTZMANN * kelvin * LONG_CHANNEL_GAMMA * gm_over_id * ideality * thermal_voltage(kelvin) / capacitance
}

/// SPICE depletion capacitance of a junction at forward bias `voltage`, linear above `forward` times its potential.
pub fn junction_capacitance(zero_bias: f64, voltage: f64, potential: f64, grading: f64, forward: f64) -> f64 {
    if voltage < forward * potential {
        zero_bias * (1.0 - voltage / potential).powf(-grading)
    } else {
        zero_bias / (1.0 - forward).powf(1.0 + grading) * (1.0 - forward * (1.0 + grading) + grading * voltage / potential)
    }
}

/// Root sum of squares.
pub fn rss(parts: &[f64]) -> f64 {
    parts.iter().map(|part| part * part).sum::<f64>().sqrt()
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn noise_by_hand() {
        // kT at 300 K is 4.141948e-21 J; two equal 1 pF capacitors
        let kt = BOLTZMANN * 300.0;
        assert!((switch_noise_power(300.0, 1e-12, 1e-12) - kt / 2e-12).abs() < 1e-24);
        // a large emitter node leaves the switch kT/Ch, a small one leaves nothing
        assert!((switch_noise_power(300.0, 1e-6, 1e-12) / (kt / 1e-12) - 1.0).abs() < 1e-5);
        assert!(switch_noise_power(300.0, 1e-18, 1e-12) < 1e-5 * kt / 1e-12);
        // the hold node is not the emitter: swapped capacitors give another figure
        assert!((switch_noise_power(300.0, 3e-12, 1e-12) - 3.0 * kt / 4e-12).abs() < 1e-24);
        assert!((switch_noise_power(300.0, 1e-12, 3e-12) - kt / 12e-12).abs() < 1e-24);
        // half of kT/C for an ideal junction, 2.071 nV^2 on 1 pF
        assert!((emitter_noise_power(300.0, 1.0, 1e-12) - 2.070974e-9).abs() < 1e-14);
        assert!((emitter_noise_power(300.0, 1.02, 1e-12) / emitter_noise_power(300.0, 1.0, 1e-12) - 1.02).abs() < 1e-12);
        // gm/ID 2 /V at 300 K: kT * 2/3 * 2 * 25.852 mV / 1 pF = 1.42768e-10 V^2
        assert!((mirror_noise_power(300.0, 2.0, 1.0, 1e-12) - 1.42768e-10).abs() < 1e-14);
    }

    #[test]
    fn junction_capacitance_by_hand() {
        assert_eq!(junction_capacitance(10e-15, 0.0, 0.74, 0.3, 0.5), 10e-15);
        // reverse bias of 1 V: (1 + 1/0.74)^-0.3 = 0.773757
        assert!((junction_capacitance(10e-15, -1.0, 0.74, 0.3, 0.5) - 7.73757e-15).abs() < 1e-19);
        // 0.6 V, above FC * VJ = 0.37 V: 10 fF / 0.5^1.3 * (1 - 0.65 + 0.3 * 0.6 / 0.74) = 14.6074 fF
        assert!((junction_capacitance(10e-15, 0.6, 0.74, 0.3, 0.5) - 14.6074e-15).abs() < 1e-19);
        // the two forms meet at FC * VJ
        let below = junction_capacitance(10e-15, 0.37 - 1e-9, 0.74, 0.3, 0.5);
        let above = junction_capacitance(10e-15, 0.37, 0.74, 0.3, 0.5);
        assert!((below - above).abs() < 1e-22, "{below} {above}");
    }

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
    fn hold_bound_of_the_pair_at_100_celsius() {
        // 2 * 160.4 fF: the difference of two nodes of 320.8 fF each has the noise of one node of 160.4 fF
        let bound = hold_capacitance_bound(373.15, 64.0);
        assert!(close(bound, 320.8e-15, 0.1e-15), "{bound}");
        assert!(close(ktc_noise(373.15, bound) * 2f64.sqrt(), ktc_noise(373.15, ktc_bound(373.15, 64.0)), 1e-12));
    }

    #[test]
    fn ktc_noise_of_one_picofarad() {
        // sqrt(1.380649e-23 * 300 / 1e-12) = 64.36 uV
        assert!(close(ktc_noise(300.0, 1e-12), 64.36e-6, 0.01e-6));
    }

    #[test]
    fn pelgrom_of_a_mirror_unit() {
        // 12 mV um / sqrt(4.5 um * 18 um) = 12 / 9 = 1.333 mV
        assert!(close(pelgrom_sigma(12e-3, 4.5, 18.0), 1.3333e-3, 0.0001e-3));
    }

    #[test]
    fn ratio_sigma_of_eight_to_one() {
        // sqrt(1/8 + 1) = 1.0607
        assert!(close(ratio_sigma(1e-2, 8.0, 1.0), 1.0607e-2, 0.0001e-2));
        assert_eq!(ratio_sigma(1e-2, 8.0, 1.0), ratio_sigma(1e-2, 1.0, 8.0));
    }

    #[test]
    fn one_percent_of_ratio_in_degrees() {
        // ln(1.01) VT / ((k/q) ln 64) = 300.15 K * 0.00995 / 4.1589 = 0.7181 degC
        let degrees = ratio_error_degrees(300.15, 64.0, 1.0, 0.01);
        assert!(close(degrees, 0.7181, 0.0005), "{degrees}");
        assert!(ratio_error_degrees(300.15, 64.0, 1.0, -0.01) < 0.0);
        assert!(close(ratio_error_degrees(300.15, 64.0, 1.03, 0.01), 1.03 * degrees, 1e-9));
    }

    #[test]
    fn boost_charge_sharing() {
        // 2.5 V * 1 pF / (1 pF + 40 fF) = 2.4038 V
        assert!(close(boosted_vgs(2.5, 0.7, 1e-12, 40e-15, 0.0), 2.4038, 0.0001));

        // 30 fF on the top plate: (2.5 * 1.03 pF - 0.7 * 30 fF) / 1.07 pF = 2.3869 V
        assert!(close(boosted_vgs(2.5, 0.7, 1e-12, 40e-15, 30e-15), 2.3869, 0.0001));

        // swapping the boost and gate capacitances gives the small share, not the large one
        assert!(boosted_vgs(2.5, 0.7, 40e-15, 1e-12, 0.0) < 0.1);
    }

    #[test]
    fn root_sum_of_squares() {
        assert!(close(rss(&[0.3, 0.4]), 0.5, 1e-12));
        assert_eq!(rss(&[]), 0.0);
    }
}
