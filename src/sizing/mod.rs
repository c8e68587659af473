pub mod tg;

use anyhow::{bail, Result};

use crate::description::bias::{DUMMY, OUT_Q1, OUT_Q2, REFERENCE};
use crate::description::boot::{Boot, BoostCap, Device, DeviceChoice, Roles, NFET, PFET};
use crate::description::{density_ratio, grid_nm, Bias, Capacitor, Core, Frontend, Pair, Description, DescriptionError, PnpArray, Sized, GRID_NM};
use crate::gmid::Tables;
use crate::kit::{MimCorner, MIM_LOW, MIM_TYPICAL};
use crate::layout::rules::{DIFF_SPACE, MET3_WIDTH, TAP_RING_MIN_WIDTH};
use crate::physics::{delta_veb, delta_veb_slope, hold_capacitance_bound, kelvin};
use crate::predict::{boost_capacitance, boot_ron, finger_point, pnp_sigma, sigma_parts, BootPoint, CoreCurrents, SigmaParts};

/// Corner and temperature at which the mismatch is specified.
const MISMATCH_CORNER: &str = "tt";
const MISMATCH_CELSIUS: f64 = 27.0;

/// The headroom of the mirror is worked where it is least.
const HEADROOM_CORNER: &str = "ss";

/// MOS corners of the specification.
pub(crate) const MOS_CORNERS: [&str; 3] = ["tt", "ss", "ff"];

/// Step of the finger-width search.
const WIDTH_STEP_NM: i64 = 50;

/// Every capacitor meets its target at the low MiM corner, which the ss and ff corners load.
pub(crate) const CAPACITOR_CORNER: MimCorner = MIM_LOW;

/// Most unit plates in one capacitor.
const MOST_UNITS: u32 = 1024;

pub struct Report {
    pub lines: Vec<String>,
}

/// Placement of the array: Q1 in the centre, Q2 all round or on the four sides.
fn placement(q2_units: u32) -> Vec<String> {
    let rows: [&str; 3] = if q2_units == 8 { ["222", "212", "222"] } else { ["020", "212", "020"] };
    rows.iter().map(|row| row.to_string()).collect()
}

fn pnp_array(description: &Description) -> Result<PnpArray, DescriptionError> {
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

    let mut array = PnpArray {
        cell: pnp.cell.clone(),
        device: pnp.device.clone(),
        placement: placement(pnp.q2_units),
        density_ratio: 0.0,
        ring_gap_nm,
        ring_width_nm,
        route_width_nm,
    };

    // from the written placements, as the reader recomputes it
    let bias = &description.bias;
    array.density_ratio = density_ratio(&array, &mirror_placement(pnp.current_ratio, bias.fingers_per_unit, bias.dummies_per_end));
    Ok(array)
}

/// Mirror fingers: dummies at both ends, Q1's output outside, Q2's output and the reference in the centre.
fn mirror_placement(ratio: u32, fingers: u32, dummies: u32) -> String {
    let half = |role: char, count: u32| role.to_string().repeat(count as usize);
    let left = half(DUMMY, dummies) + &half(OUT_Q1, ratio * fingers / 2) + &half(OUT_Q2, fingers / 2) + &half(REFERENCE, fingers / 2);
    let right: String = left.chars().rev().collect();
    left + &right
}

/// The sized mirror with the figures that chose it.
pub struct MirrorSizing {
    pub bias: Bias,
    pub sigma: SigmaParts,
    pub headroom_v: f64,
    pub iref_v: f64,
    pub q1_emitter_v: f64,
}

/// Least gate area per unit that meets the mismatch budget, the headroom and the reference's compliance.
pub fn size_mirror(description: &Description, array: &PnpArray, tables: &Tables) -> Result<MirrorSizing> {
    let choice = &description.bias;
    let requirements = &description.requirements;
    let placement = mirror_placement(description.pnp.current_ratio, choice.fingers_per_unit, choice.dummies_per_end);
    let mut bias = Bias {
        cell: choice.cell.clone(),
        device: choice.device.clone(),
        reference_current_ua: choice.reference_current_ua,
        finger_width_nm: 0,
        finger_length_nm: 0,
        placement,
        ring_gap_nm: grid_nm("ring_gap_um", choice.ring_gap_um)?,
        ring_width_nm: grid_nm("ring_width_um", choice.ring_width_um)?,
        route_width_nm: grid_nm("route_width_um", choice.route_width_um)?,
    };
    let reference = choice.reference_current_ua * 1e-6;
    let currents = CoreCurrents::new(reference, &bias, array);
    let fingers = choice.fingers_per_unit as usize;
    let budget = (choice.sigma_budget_degc.powi(2) - choice.switch_path_degc.powi(2)).sqrt();

    // Q1's emitter at its highest: coldest point, every corner
    let cold = requirements.temp_min_c;
    let mut q1_emitter_v = f64::MIN;
    for corner in ["tt", "ss", "ff"] {
        q1_emitter_v = q1_emitter_v.max(tables.pnp(corner, cold)?.veb(currents.q1)?);
    }
    let cold_table = tables.mos(&choice.device, HEADROOM_CORNER, cold)?;
    let pnp = pnp_sigma(tables, MISMATCH_CORNER, MISMATCH_CELSIUS, array, currents)?;
    let typical = tables.mos(&choice.device, MISMATCH_CORNER, MISMATCH_CELSIUS)?;

    let mut best: Option<(f64, MirrorSizing)> = None;
    let mut rejected = Vec::new();
    let widths = typical.widths_um();
    let (Some(&narrowest), Some(&widest)) = (widths.first(), widths.last()) else { bail!("the pfet table holds no widths") };
    for &length in typical.lengths_um() {
        let mut width_nm = (narrowest * 1000.0).round() as i64;
        while width_nm as f64 <= widest * 1000.0 + 1e-6 {
            let width = width_nm as f64 / 1000.0;
            width_nm += WIDTH_STEP_NM;
            let sigma = sigma_parts(
                tables, MISMATCH_CORNER, MISMATCH_CELSIUS, &choice.device, (width, length), fingers, array, currents, pnp,
                choice.switch_path_degc,
            )?;
            if sigma.dc > budget {
                continue;
            }
            let cold_point = finger_point(cold_table, width, length, currents.finger)?;
            let headroom_v = requirements.supply_min_v - q1_emitter_v - 2.0 / cold_point.gm_over_id;
            let iref_v = requirements.supply_min_v - cold_point.vsg;
            if headroom_v <= 0.0 || iref_v < choice.iref_compliance_v {
                rejected.push(format!("W = {width} um, L = {length} um: headroom {headroom_v:.3} V, IREF at {iref_v:.3} V"));
                continue;
            }
            let area = width * length;
            if best.as_ref().is_none_or(|(least, _)| area < *least - 1e-9) {
                bias.finger_width_nm = (width * 1000.0).round() as i64;
                bias.finger_length_nm = (length * 1000.0).round() as i64;
                best = Some((area, MirrorSizing { bias: bias.clone(), sigma, headroom_v, iref_v, q1_emitter_v }));
            }
            break; // wider fingers of this length only add area
        }
    }
    match best {
        Some((_, sizing)) => Ok(sizing),
        None => bail!(
            "no mirror finger in the pfet table meets a DC sigma of {budget:.3} degC with headroom at {} V{}",
            requirements.supply_min_v,
            rejected.first().map(|first| format!(" (first refused: {first})")).unwrap_or_default()
        ),
    }
}

/// Fewest units that meet `target` and fill a near-square array, columns first, with at most
/// twice as many columns as rows; none past MOST_UNITS.
pub fn arrangement(unit: f64, target: f64) -> Option<(u32, u32)> {
    (1..=MOST_UNITS).filter(|units| *units as f64 * unit >= target).find_map(|units| {
        let rows = (1..=units).take_while(|rows| rows * rows <= units).filter(|rows| units % rows == 0).last()?;
        let columns = units / rows;
        (columns <= 2 * rows).then_some((columns, rows))
    })
}

/// Hold and emitter capacitors, each the fewest units that meet its target at the low MiM corner.
fn capacitors(description: &Description, density_ratio: f64) -> Result<(Capacitor, Capacitor), DescriptionError> {
    let choice = &description.capacitors;
    let hot = description.requirements.temp_max_c;
    let bound = hold_capacitance_bound(kelvin(hot), density_ratio);
    if choice.hold_pf * 1e-12 < bound {
        return Err(DescriptionError(format!(
            "hold_pf = {} pF is below the kT/C bound of {:.1} fF per hold node at {hot} C",
            choice.hold_pf,
            bound * 1e15
        )));
    }
    let unit_width_nm = grid_nm("unit_width_um", choice.unit_width_um)?;
    let unit_length_nm = grid_nm("unit_length_um", choice.unit_length_um)?;
    let unit = CAPACITOR_CORNER.capacitance(unit_width_nm as f64 / 1000.0, unit_length_nm as f64 / 1000.0);
    let size = |name: &str, cell: &str, target_pf: f64| {
        let (columns, rows) = arrangement(unit, target_pf * 1e-12).ok_or_else(|| {
            DescriptionError(format!("{name} = {target_pf} pF takes more than {MOST_UNITS} units of {} x {} um", choice.unit_width_um, choice.unit_length_um))
        })?;
        Ok(Capacitor { cell: cell.into(), unit_width_nm, unit_length_nm, columns, rows })
    };
    Ok((size("hold_pf", &choice.hold_cell, choice.hold_pf)?, size("emitter_pf", &choice.emitter_cell, choice.emitter_pf)?))
}

/// The sized boot switch with the figures that chose it.
pub struct BootSizing {
    pub boot: Boot,
    pub worst: BootPoint,
    pub worst_at: (&'static str, f64),
    pub least_vgs: BootPoint,
    pub least_vgs_at: (&'static str, f64),
}

/// Square boost plates, as near a square array as the count allows, fewest first.
fn boost_arrays(unit_nm: i64) -> impl Iterator<Item = BoostCap> {
    (1u32..=64).map(move |units| {
        let columns = (units as f64).sqrt().ceil() as u32;
        let rows = units.div_ceil(columns);
        BoostCap { unit_width_nm: unit_nm, unit_length_nm: unit_nm, columns, rows }
    })
}

/// Worst point over the corners and temperatures at the lowest supply, by `key`.
fn worst_boot(
    tables: &Tables,
    boot: &Boot,
    description: &Description,
    currents: CoreCurrents,
    key: fn(&BootPoint) -> f64,
) -> Result<(BootPoint, (&'static str, f64))> {
    let requirements = &description.requirements;
    let mut worst: Option<(BootPoint, (&'static str, f64))> = None;
    for corner in MOS_CORNERS {
        for celsius in [requirements.temp_min_c, 27.0, requirements.temp_max_c] {
            let point = boot_ron(tables, boot, corner, celsius, requirements.supply_min_v, currents)?;
            if worst.as_ref().is_none_or(|(held, _)| key(&point) > key(held)) {
                worst = Some((point, (corner, celsius)));
            }
        }
    }
    worst.ok_or_else(|| anyhow::anyhow!("no corner to size the boot switch at"))
}

/// Least boost capacitor that keeps the boosted VGS above its share of VDD, then the narrowest switch that
/// meets Ron with margin, both at the lowest supply; repeated until neither moves, because the switch's gate
/// capacitance is part of the charge sharing.
pub fn size_boot(description: &Description, array: &PnpArray, bias: &Bias, tables: &Tables) -> Result<BootSizing> {
    let choice = &description.boot;
    let supply = description.requirements.supply_min_v;
    let currents = CoreCurrents::new(bias.reference_current_ua * 1e-6, bias, array);
    let nm = |name: &str, value: f64| grid_nm(name, value);
    let device = |name: &'static str, choice: DeviceChoice| -> Result<Device, DescriptionError> {
        Ok(Device { width_nm: nm(name, choice.width_um)?, length_nm: nm(name, choice.length_um)? })
    };
    let roles = &choice.devices;
    let unit_nm = nm("boost_unit_um", choice.boost_unit_um)?;
    let widest_nm = nm("switch_finger_max_um", choice.switch_finger_max_um)?;
    let mut boot = Boot {
        cell: choice.cell.clone(),
        nfet: NFET.into(),
        pfet: PFET.into(),
        switch_finger_width_nm: widest_nm,
        switch_fingers: 1,
        switch_length_nm: nm("switch_length_um", choice.switch_length_um)?,
        boost_cap: BoostCap { unit_width_nm: unit_nm, unit_length_nm: unit_nm, columns: 1, rows: 1 },
        gate_parasitic_ff: choice.gate_parasitic_ff,
        top_parasitic_ff: choice.top_parasitic_ff,
        route_ohm: choice.route_ohm,
        devices: Roles {
            logic_nfet: device("logic_nfet", roles.logic_nfet)?,
            logic_pfet: device("logic_pfet", roles.logic_pfet)?,
            nand_pfet: device("nand_pfet", roles.nand_pfet)?,
            delay_nfet: device("delay_nfet", roles.delay_nfet)?,
            delay_pfet: device("delay_pfet", roles.delay_pfet)?,
            bottom_to_emitter: device("bottom_to_emitter", roles.bottom_to_emitter)?,
            bottom_to_ground: device("bottom_to_ground", roles.bottom_to_ground)?,
            top_charge: device("top_charge", roles.top_charge)?,
            top_to_gate: device("top_to_gate", roles.top_to_gate)?,
            gate_to_ground: device("gate_to_ground", roles.gate_to_ground)?,
            shifter_pfet: device("shifter_pfet", roles.shifter_pfet)?,
            shifter_nfet: device("shifter_nfet", roles.shifter_nfet)?,
        },
        ring_gap_nm: nm("ring_gap_um", choice.ring_gap_um)?,
        ring_width_nm: nm("ring_width_um", choice.ring_width_um)?,
    };
    let table = tables.mos(NFET, "tt", 27.0)?;
    let narrowest_nm = (table.widths_um()[0] * 1000.0).round() as i64;
    let limit = choice.ron_max_ohm / choice.ron_margin;
    let least_vgs = |point: &BootPoint| -point.vgs;

    for _ in 0..8 {
        let before = (boot.boost_cap, boot.switch_finger_width_nm, boot.switch_fingers);

        // BOOST CAPACITOR
        let mut found = false;
        for cap in boost_arrays(unit_nm) {
            boot.boost_cap = cap;
            let (point, _) = worst_boot(tables, &boot, description, currents, least_vgs)?;
            if point.vgs >= choice.boost_min_fraction * supply {
                found = true;
                break;
            }
        }
        if !found {
            bail!("no boost capacitor of up to 64 plates of {} um keeps VGS above {} of {supply} V", choice.boost_unit_um, choice.boost_min_fraction);
        }

        // SWITCH
        let mut total_nm = narrowest_nm;
        loop {
            let fingers = ((total_nm + widest_nm - 1) / widest_nm).max(1);
            boot.switch_fingers = fingers as u32;
            boot.switch_finger_width_nm = (total_nm / fingers / GRID_NM) * GRID_NM;
            if boot.switch_finger_width_nm >= narrowest_nm {
                let (point, _) = worst_boot(tables, &boot, description, currents, |point| point.ron)?;
                if point.ron <= limit {
                    break;
                }
            }
            total_nm += WIDTH_STEP_NM;
            if total_nm > 16 * widest_nm {
                bail!("no switch of up to 16 fingers of {} um meets Ron of {limit:.0} ohm at {supply} V", choice.switch_finger_max_um);
            }
        }
        if before == (boot.boost_cap, boot.switch_finger_width_nm, boot.switch_fingers) {
            let (worst, worst_at) = worst_boot(tables, &boot, description, currents, |point| point.ron)?;
            let (least, least_at) = worst_boot(tables, &boot, description, currents, least_vgs)?;
            return Ok(BootSizing { boot, worst, worst_at, least_vgs: least, least_vgs_at: least_at });
        }
    }
    bail!("the boost capacitor and the switch width did not settle in 8 rounds")
}

/// The checks that need no table, run before the tables are read.
pub fn check(description: &Description) -> Result<(), DescriptionError> {
    let array = pnp_array(description)?;
    capacitors(description, array.density_ratio).map(|_| ())
}

pub fn size(description: &Description, tables: &Tables) -> Result<(Sized, Report)> {
    let array = pnp_array(description)?;
    let (hold_cap, emitter_cap) = capacitors(description, array.density_ratio)?;
    let mirror = size_mirror(description, &array, tables)?;
    let boot = size_boot(description, &array, &mirror.bias, tables)?;
    let core = &description.core;
    let sized = Sized {
        block: description.block.clone(),
        pnp_array: array,
        bias: mirror.bias.clone(),
        core: Core {
            cell: core.cell.clone(),
            spacing_nm: grid_nm("spacing_um", core.spacing_um)?,
            route_width_nm: grid_nm("route_width_um", core.route_width_um)?,
        },
        hold_cap,
        emitter_cap,
        boot: boot.boot.clone(),
        pair: Pair {
            cell: description.pair.cell.clone(),
            spacing_nm: grid_nm("spacing_um", description.pair.spacing_um)?,
            route_width_nm: grid_nm("route_width_um", description.pair.route_width_um)?,
        },
        frontend: Frontend {
            spacing_nm: grid_nm("spacing_um", description.frontend.spacing_um)?,
            route_width_nm: grid_nm("route_width_um", description.frontend.route_width_um)?,
        },
    };
    sized.validate()?;
    let mut report = report(description, sized.pnp_array.density_ratio);
    report.lines.extend(mirror_report(description, &mirror));
    let choice = &description.capacitors;
    report.lines.push(capacitor_report("hold", &sized.hold_cap, choice.hold_pf));
    report.lines.push(capacitor_report("emitter", &sized.emitter_cap, choice.emitter_pf));
    report.lines.extend(boot_report(description, &boot));
    Ok((sized, report))
}

fn boot_report(description: &Description, sizing: &BootSizing) -> Vec<String> {
    let boot = &sizing.boot;
    let supply = description.requirements.supply_min_v;
    let cap = boot.boost_cap;
    vec![
        format!(
            "boot switch {} fingers of W = {:.3} um, L = {:.3} um ({:.3} um in all)",
            boot.switch_fingers,
            boot.switch_finger_width_nm as f64 / 1000.0,
            boot.switch_length_nm as f64 / 1000.0,
            boot.switch_width_nm() as f64 / 1000.0
        ),
        format!(
            "boost capacitor {} x {} units of {:.3} um, {:.3} pF at the low MiM corner, {:.3} pF typical",
            cap.columns,
            cap.rows,
            cap.unit_width_nm as f64 / 1000.0,
            1e12 * boost_capacitance(boot, &MIM_LOW),
            1e12 * boost_capacitance(boot, &MIM_TYPICAL)
        ),
        format!(
            "least boosted VGS at {supply} V = {:.3} V ({:.1} % of VDD) at {}, {} C, input {:.3} V, gate {:.1} fF",
            sizing.least_vgs.vgs,
            100.0 * sizing.least_vgs.vgs / supply,
            sizing.least_vgs_at.0,
            sizing.least_vgs_at.1,
            sizing.least_vgs.vin,
            1e15 * sizing.least_vgs.gate
        ),
        format!(
            "largest Ron at {supply} V = {:.1} ohm at {}, {} C, input {:.3} V, VGS {:.3} V (limit {} ohm, sized to {:.1})",
            sizing.worst.ron,
            sizing.worst_at.0,
            sizing.worst_at.1,
            sizing.worst.vin,
            sizing.worst.vgs,
            description.boot.ron_max_ohm,
            description.boot.ron_max_ohm / description.boot.ron_margin
        ),
    ]
}

fn capacitor_report(role: &str, capacitor: &Capacitor, target_pf: f64) -> String {
    let array = capacitor.array();
    format!(
        "{role} capacitor {}: {} x {} units of {:.3} x {:.3} um, {:.3} pF at the {} MiM corner, {:.3} pF {} (target {target_pf} pF)",
        capacitor.cell,
        capacitor.columns,
        capacitor.rows,
        capacitor.unit_width_nm as f64 / 1000.0,
        capacitor.unit_length_nm as f64 / 1000.0,
        1e12 * array.capacitance(&CAPACITOR_CORNER),
        CAPACITOR_CORNER.name,
        1e12 * array.capacitance(&MIM_TYPICAL),
        MIM_TYPICAL.name,
    )
}

fn mirror_report(description: &Description, mirror: &MirrorSizing) -> Vec<String> {
    let bias = &mirror.bias;
    let sigma = &mirror.sigma;
    let supply = description.requirements.supply_min_v;
    let cold = description.requirements.temp_min_c;
    vec![
        format!(
            "mirror finger W = {:.3} um, L = {:.3} um, {} fingers per unit, placement {}",
            bias.finger_width_nm as f64 / 1000.0,
            bias.finger_length_nm as f64 / 1000.0,
            bias.fingers_per_unit(),
            bias.placement
        ),
        format!(
            "mirror finger at {MISMATCH_CORNER}, {MISMATCH_CELSIUS} C: VSG = {:.3} V, gm/ID = {:.2} 1/V",
            sigma.finger.vsg, sigma.finger.gm_over_id
        ),
        format!("sigma of dveb at {MISMATCH_CORNER}, {MISMATCH_CELSIUS} C, degC: PNP IS {:.3}, PNP BF {:.3}, mirror {:.3}", sigma.pnp_is, sigma.pnp_bf, sigma.mirror),
        format!("sigma of dveb at DC = {:.3} degC, with {:.3} degC kept for the switch path = {:.3} degC (budget {:.3})",
            sigma.dc, sigma.switch_path, sigma.total, description.bias.sigma_budget_degc),
        format!(
            "headroom at {supply} V, {HEADROOM_CORNER}, {cold} C: Q1's emitter at {:.3} V, mirror output {:.3} V above its saturation voltage, IREF at {:.3} V (needs {:.3} V)",
            mirror.q1_emitter_v, mirror.headroom_v, mirror.iref_v, description.bias.iref_compliance_v
        ),
    ]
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
        lines.push(format!("kT/C bound at {celsius} C = {:.1} fF per hold node", 1e15 * hold_capacitance_bound(kelvin(celsius), ratio)));
    }
    Report { lines }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::tests_support::good;

    #[test]
    fn sizes_the_array() {
        let array = pnp_array(&good()).unwrap();
        assert_eq!(array.density_ratio, 64.0);
        assert_eq!(array.placement, ["222", "212", "222"]);
        assert_eq!(array.ring_width_nm, 505);
        let report = report(&good(), array.density_ratio);
        let swing = report.lines.iter().find(|line| line.starts_with("dveb swing")).unwrap();
        assert!(swing.contains("= 35.84 mV, published 36.30 mV, difference -0.46 mV"), "{swing}");
    }

    #[test]
    fn four_units_give_n_32() {
        let mut description = good();
        description.pnp.q2_units = 4;
        let array = pnp_array(&description).unwrap();
        assert_eq!(array.density_ratio, 32.0);
        assert_eq!(array.positions('2').len(), 4);
    }

    #[test]
    fn ring_too_narrow_for_contacts_fails() {
        let mut description = good();
        description.pnp.ring_width_um = 0.405; // one grid step under the 0.41 um ring
        let error = pnp_array(&description).err().unwrap();
        assert!(error.0.contains("ring_width_um"), "{error}");
        description.pnp.ring_width_um = 0.41;
        pnp_array(&description).unwrap();
    }

    #[test]
    fn arrangement_is_the_fewest_near_square_units() {
        assert_eq!(arrangement(1.0, 1.0), Some((1, 1)));
        assert_eq!(arrangement(1.0, 2.0), Some((2, 1)));
        assert_eq!(arrangement(1.0, 2.5), Some((2, 2))); // three in a row is not near square
        assert_eq!(arrangement(1.0, 9.0), Some((3, 3)));
        assert_eq!(arrangement(1.0, 9.000001), Some((4, 3))); // 10 and 11 only split into long rows
        assert_eq!(arrangement(1.0, 22.5), Some((6, 4)));
        assert_eq!(arrangement(2.0, 45.0), Some((6, 4)));
        assert_eq!(arrangement(1.0, 1024.0), Some((32, 32)));
        assert_eq!(arrangement(1.0, 1024.5), None);
    }

    #[test]
    fn capacitors_meet_their_targets_at_the_low_corner() {
        let description = good();
        let (hold, emitter) = capacitors(&description, 64.0).unwrap();
        assert_eq!((hold.columns, hold.rows, hold.unit_width_nm, hold.unit_length_nm), (4, 3, 11000, 11000));
        assert_eq!((emitter.columns, emitter.rows), (6, 4));
        assert_eq!(hold.cell, "magpie_hold_cap");
        assert_eq!(emitter.cell, "magpie_emitter_cap");

        // 3 x 3 and 5 x 4 are the next smaller near-square arrays and miss. 23 units would meet 5 pF, but only in one row.
        let unit = MIM_LOW.capacitance(11.0, 11.0);
        for (capacitor, target, smaller) in [(&hold, 2.5e-12, 9.0), (&emitter, 5.0e-12, 20.0)] {
            assert!(capacitor.array().capacitance(&MIM_LOW) >= target);
            assert!(smaller * unit < target);
        }
        assert!(23.0 * unit >= 5.0e-12);
    }

    #[test]
    fn hold_capacitor_at_the_ktc_bound() {
        // 320.9 fF per hold node at 100 C and N = 64
        let mut description = good();
        description.capacitors.hold_pf = 0.321;
        capacitors(&description, 64.0).unwrap();
        description.capacitors.hold_pf = 0.320;
        let error = check(&description).unwrap_err();
        assert!(error.0.contains("hold_pf = 0.32 pF is below the kT/C bound of 320.9 fF"), "{error}");

        // a hotter top of the range raises the bound past the same capacitor
        description.capacitors.hold_pf = 0.321;
        description.requirements.temp_max_c = 101.0;
        assert!(check(&description).is_err());
    }

    #[test]
    fn too_many_units_are_refused() {
        // 1024 units of 11 x 11 um give 222.8 pF at the low corner
        let mut description = good();
        description.capacitors.emitter_pf = 222.7;
        assert_eq!(capacitors(&description, 64.0).unwrap().1.columns, 32);
        description.capacitors.emitter_pf = 222.8;
        let error = capacitors(&description, 64.0).unwrap_err();
        assert!(error.0.contains("emitter_pf = 222.8 pF takes more than 1024 units of 11 x 11 um"), "{error}");
    }

    #[test]
    fn mirror_placement_is_symmetric() {
        assert_eq!(mirror_placement(8, 2, 1), "DAAAAAAAABRRBAAAAAAAAD");
        assert_eq!(mirror_placement(8, 4, 2), "DDAAAAAAAAAAAAAAAABBRRRRBBAAAAAAAAAAAAAAAADD");
    }
}
