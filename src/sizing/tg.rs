use anyhow::{bail, Result};

use super::{arrangement, Report, CAPACITOR_CORNER, MOS_CORNERS};
use crate::description::boot::{Device, DeviceChoice, NFET, PFET};
use crate::description::tg::{HoldCap, Tg, TgDescription, TgSized};
use crate::description::{grid_nm, DescriptionError, GRID_NM};
use crate::gmid::Tables;
use crate::kit::MIM_TYPICAL;
use crate::physics::{hold_capacitance_bound, kelvin};
use crate::predict::tg::{input_grid, tg_ron, TgPoint};

/// Steps of the input grid over which the largest Ron is sought.
const INPUT_STEPS: usize = 20;

/// Step of the width search.
const WIDTH_STEP_NM: i64 = 50;

/// Most fingers of each device.
const MOST_FINGERS: i64 = 32;

/// The largest Ron and where it is.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct WorstRon {
    pub point: TgPoint,
    pub corner: &'static str,
    pub celsius: f64,
    pub vdd: f64,
}

/// Largest Ron over every corner, temperature, supply and input of the description.
pub fn worst_ron(tables: &Tables, tg: &Tg, description: &TgDescription) -> Result<WorstRon> {
    let requirements = &description.requirements;
    let inputs = input_grid(requirements.input_min_v, requirements.input_max_v, INPUT_STEPS);
    let mut worst: Option<WorstRon> = None;
    for corner in MOS_CORNERS {
        for celsius in [requirements.temp_min_c, 27.0, requirements.temp_max_c] {
            for vdd in [requirements.supply_min_v, 3.3, requirements.supply_max_v] {
                let point = tg_ron(tables, tg, corner, celsius, vdd, &inputs)?;
                if worst.is_none_or(|held| point.ron > held.point.ron) {
                    worst = Some(WorstRon { point, corner, celsius, vdd });
                }
            }
        }
    }
    worst.ok_or_else(|| anyhow::anyhow!("no corner to size the transmission gate at"))
}

fn device(name: &str, choice: DeviceChoice) -> Result<Device, DescriptionError> {
    Ok(Device { width_nm: grid_nm(name, choice.width_um)?, length_nm: grid_nm(name, choice.length_um)? })
}

/// Least kT/C capacitance on each hold node, in the fewest unit plates at the low MiM corner.
pub fn hold_cap(description: &TgDescription) -> Result<(HoldCap, f64), DescriptionError> {
    let bound = hold_capacitance_bound(kelvin(description.requirements.temp_max_c), description.pair.density_ratio());
    let unit_width_nm = grid_nm("unit_width_um", description.hold.unit_width_um)?;
    let unit_length_nm = grid_nm("unit_length_um", description.hold.unit_length_um)?;
    let unit = CAPACITOR_CORNER.capacitance(unit_width_nm as f64 / 1000.0, unit_length_nm as f64 / 1000.0);
    let (columns, rows) = arrangement(unit, bound)
        .ok_or_else(|| DescriptionError(format!("the kT/C bound of {:.1} fF takes too many unit plates", bound * 1e15)))?;
    Ok((HoldCap { unit_width_nm, unit_length_nm, columns, rows }, bound))
}

/// The narrowest gate that meets Ron with margin, the pfet at its ratio of the nfet's width and with as
/// many fingers.
pub fn size(description: &TgDescription, tables: &Tables) -> Result<(TgSized, Report)> {
    let choice = &description.tg;
    let (hold_cap, bound) = hold_cap(description)?;
    let widest_nm = grid_nm("finger_max_um", choice.finger_max_um)?;
    let mut tg = Tg {
        nfet: NFET.into(),
        pfet: PFET.into(),
        length_nm: grid_nm("length_um", choice.length_um)?,
        nfet_finger_width_nm: widest_nm,
        nfet_fingers: 1,
        pfet_finger_width_nm: widest_nm,
        pfet_fingers: 1,
        route_ohm: choice.route_ohm,
        inverter_nfet: device("inverter_nfet", choice.inverter_nfet)?,
        inverter_pfet: device("inverter_pfet", choice.inverter_pfet)?,
        ring_gap_nm: grid_nm("ring_gap_um", choice.ring_gap_um)?,
        ring_width_nm: grid_nm("ring_width_um", choice.ring_width_um)?,
    };
    let narrowest = |device: &str| -> Result<i64> { Ok((tables.mos(device, "tt", 27.0)?.widths_um()[0] * 1000.0).round() as i64) };
    let (narrowest_n, narrowest_p) = (narrowest(NFET)?, narrowest(PFET)?);
    let limit = choice.ron_max_ohm / choice.ron_margin;

    let mut total_nm = narrowest_n;
    let worst = loop {
        let fingers = ((total_nm + widest_nm - 1) / widest_nm).max(1);
        tg.nfet_fingers = fingers as u32;
        tg.pfet_fingers = fingers as u32;
        tg.nfet_finger_width_nm = (total_nm / fingers / GRID_NM) * GRID_NM;
        tg.pfet_finger_width_nm = ((tg.nfet_finger_width_nm as f64 * choice.pfet_ratio / GRID_NM as f64).round() as i64) * GRID_NM;
        if tg.nfet_finger_width_nm >= narrowest_n && tg.pfet_finger_width_nm >= narrowest_p {
            let worst = worst_ron(tables, &tg, description)?;
            if worst.point.ron <= limit {
                break worst;
            }
        }
        total_nm += WIDTH_STEP_NM;
        if total_nm > MOST_FINGERS * widest_nm {
            bail!("no transmission gate of up to {MOST_FINGERS} fingers of {} um meets Ron of {limit:.0} ohm", choice.finger_max_um);
        }
    };
    let sized = TgSized { block: description.block.clone(), tg, hold_cap, pair: description.pair };
    sized.validate()?;
    let report = report(description, &sized, worst, bound);
    Ok((sized, report))
}

fn report(description: &TgDescription, sized: &TgSized, worst: WorstRon, bound: f64) -> Report {
    let tg = &sized.tg;
    let um = |nm: i64| nm as f64 / 1000.0;
    let requirements = &description.requirements;
    let cap = &sized.hold_cap;
    let point = worst.point;
    Report {
        lines: vec![
            format!(
                "nfet {} fingers of W = {:.3} um, pfet {} fingers of W = {:.3} um, L = {:.3} um",
                tg.nfet_fingers,
                um(tg.nfet_finger_width_nm),
                tg.pfet_fingers,
                um(tg.pfet_finger_width_nm),
                um(tg.length_nm)
            ),
            format!(
                "largest Ron over inputs {} to {} V = {:.1} ohm at {}, {} C, {} V, input {:.3} V (nfet {:.1} ohm, pfet {:.3e} ohm, route {} ohm; limit {} ohm, sized to {:.1})",
                requirements.input_min_v,
                requirements.input_max_v,
                point.ron,
                worst.corner,
                worst.celsius,
                worst.vdd,
                point.vin,
                1.0 / point.nfet_siemens,
                1.0 / point.pfet_siemens,
                tg.route_ohm,
                description.tg.ron_max_ohm,
                description.tg.ron_max_ohm / description.tg.ron_margin
            ),
            format!(
                "hold capacitor {} x {} units of {:.3} x {:.3} um, {:.3} pF at the {} MiM corner, {:.3} pF {} (kT/C bound {:.1} fF at {} C, N = {})",
                cap.columns,
                cap.rows,
                um(cap.unit_width_nm),
                um(cap.unit_length_nm),
                1e12 * cap.array().capacitance(&CAPACITOR_CORNER),
                CAPACITOR_CORNER.name,
                1e12 * cap.array().capacitance(&MIM_TYPICAL),
                MIM_TYPICAL.name,
                1e15 * bound,
                requirements.temp_max_c,
                description.pair.density_ratio()
            ),
        ],
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::tg::tests::GOOD;

    #[test]
    fn hold_capacitor_at_the_ktc_bound() {
        // 320.9 fF at 100 C and N = 64; an 11 um plate holds 217.6 fF at the low MiM corner, so two are needed
        let mut description: TgDescription = toml::from_str(GOOD).unwrap();
        let (cap, bound) = hold_cap(&description).unwrap();
        assert!((bound * 1e15 - 320.9).abs() < 0.05, "{bound}");
        assert_eq!((cap.columns, cap.rows), (2, 1));

        // a plate of 13.37 um holds 320.8 fF, just under the bound, and one of 13.375 um 321.0 fF
        description.hold.unit_width_um = 13.37;
        description.hold.unit_length_um = 13.37;
        assert_eq!(hold_cap(&description).unwrap().0.columns, 2);
        description.hold.unit_width_um = 13.375;
        description.hold.unit_length_um = 13.375;
        assert_eq!(hold_cap(&description).unwrap().0.columns, 1);
    }
}
