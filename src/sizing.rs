use crate::description::{grid_nm, Description, DescriptionError, PnpArray, Sized};
use crate::layout::rules::{DIFF_SPACE, MET3_WIDTH, TAP_RING_MIN_WIDTH};
use crate::physics::{delta_veb, delta_veb_slope, kelvin, ktc_bound};

pub struct Report {
    pub lines: Vec<String>,
}

/// Placement of the array: Q1 in the centre, Q2 all round or on the four sides.
fn placement(q2_units: u32) -> Vec<String> {
    let rows: [&str; 3] = if q2_units == 8 { ["222", "212", "222"] } else { ["020", "212", "020"] };
    rows.iter().map(|row| row.to_string()).collect()
}

pub fn size(description: &Description) -> Result<(Sized, Report), DescriptionError> {
    let pnp = &description.pnp;
    let ring_gap_nm = grid_nm("ring_gap_um", pnp.ring_gap_um)?;
    let ring_width_nm = grid_nm("ring_width_um", pnp.ring_width_um)?;
    let route_width_nm = grid_nm("route_width_um", pnp.route_width_um)?;

    // rule limits that no drawing can work round
    let least = |name: &str, value: i64, limit: i64| {
        if value < limit {
            Err(DescriptionError(format!("{name} = {value} nm is below the {limit} nm that the rules allow")))
        } else {
            Ok(())
        }
    };
    least("ring_gap_um", ring_gap_nm, DIFF_SPACE)?;
    least("ring_width_um", ring_width_nm, TAP_RING_MIN_WIDTH)?;
    least("route_width_um", route_width_nm, MET3_WIDTH)?;

    let density_ratio = pnp.current_ratio as f64 * pnp.q2_units as f64 / pnp.q1_units as f64;
    let sized = Sized {
        block: description.block.clone(),
        pnp_array: PnpArray {
            cell: pnp.cell.clone(),
            device: pnp.device.clone(),
            placement: placement(pnp.q2_units),
            density_ratio,
            ring_gap_nm,
            ring_width_nm,
            route_width_nm,
        },
    };
    sized.validate()?;
    Ok((sized, report(description, density_ratio)))
}

fn report(description: &Description, ratio: f64) -> Report {
    let requirements = &description.requirements;
    let cold = requirements.temp_min_c;
    let hot = requirements.temp_max_c;
    let mut lines = vec![format!("current density ratio N = {ratio}")];
    for celsius in [cold, 27.0, hot] {
        lines.push(format!("dveb at {celsius} C = {:.2} mV (VT ln N)", 1e3 * delta_veb(kelvin(celsius), ratio)));
    }
    lines.push(format!("one degree of dveb = {:.4} mV", 1e3 * delta_veb_slope(ratio)));

    // comparison only: nothing is fitted to the published figure
    let swing = 1e3 * (delta_veb(kelvin(hot), ratio) - delta_veb(kelvin(cold), ratio));
    let published = requirements.published_swing_mv;
    lines.push(format!(
        "dveb swing {cold} to {hot} C = {swing:.2} mV, published {published:.2} mV, difference {:+.2} mV ({:+.1} %)",
        swing - published,
        100.0 * (swing - published) / published
    ));
    for celsius in [27.0, hot] {
        lines.push(format!("kT/C bound at {celsius} C = {:.1} fF per hold node", 1e15 * ktc_bound(kelvin(celsius), ratio)));
    }
    Report { lines }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::tests_support::good;

    #[test]
    fn sizes_the_array() {
        let (sized, report) = size(&good()).unwrap();
        assert_eq!(sized.pnp_array.density_ratio, 64.0);
        assert_eq!(sized.pnp_array.placement, ["222", "212", "222"]);
        assert_eq!(sized.pnp_array.ring_width_nm, 505);
        let swing = report.lines.iter().find(|line| line.starts_with("dveb swing")).unwrap();
        assert!(swing.contains("= 35.84 mV, published 36.30 mV, difference -0.46 mV"), "{swing}");
    }

    #[test]
    fn four_units_give_n_32() {
        let mut description = good();
        description.pnp.q2_units = 4;
        let (sized, _) = size(&description).unwrap();
        assert_eq!(sized.pnp_array.density_ratio, 32.0);
        assert_eq!(sized.pnp_array.positions('2').len(), 4);
    }

    #[test]
    fn ring_too_narrow_for_contacts_fails() {
        let mut description = good();
        description.pnp.ring_width_um = 0.405; // one grid step under the 0.41 um ring
        let error = size(&description).err().unwrap();
        assert!(error.0.contains("ring_width_um"), "{error}");
        description.pnp.ring_width_um = 0.41;
        size(&description).unwrap();
    }
}
