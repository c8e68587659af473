use super::{micrometres, mim_units, Instance, Subcircuit};
use crate::description::boot::Device;
use crate::description::tg::TgSized;

pub const PORTS: [&str; 5] = ["VDD", "VSS", "CLK", "VIN", "VH"];

fn transistor(name: String, nets: [&str; 4], device: &str, size: Device) -> Instance {
    Instance {
        name,
        nets: nets.iter().map(|net| net.to_string()).collect(),
        subcircuit: device.into(),
        parameters: vec![("w".into(), micrometres(size.width_nm)), ("l".into(), micrometres(size.length_nm))],
    }
}

/// The transmission gate from VIN to VH onto its hold capacitor. CLK high tracks; the first inverter drives
/// the pfet gates (GP) and the second the nfet gates (GN).
pub fn tg_sampler(sized: &TgSized) -> Subcircuit {
    let tg = &sized.tg;
    let mut instances = Vec::new();

    // CLOCK
    for (name, input, output) in [("I1", "CLK", "GP"), ("I2", "GP", "GN")] {
        instances.push(transistor(format!("{name}P"), [output, input, "VDD", "VDD"], &tg.pfet, tg.inverter_pfet));
        instances.push(transistor(format!("{name}N"), [output, input, "VSS", "VSS"], &tg.nfet, tg.inverter_nfet));
    }

    // GATE
    let nfet = Device { width_nm: tg.nfet_finger_width_nm, length_nm: tg.length_nm };
    for index in 1..=tg.nfet_fingers {
        instances.push(transistor(format!("MN{index}"), ["VIN", "GN", "VH", "VSS"], &tg.nfet, nfet));
    }
    let pfet = Device { width_nm: tg.pfet_finger_width_nm, length_nm: tg.length_nm };
    for index in 1..=tg.pfet_fingers {
        instances.push(transistor(format!("MP{index}"), ["VIN", "GP", "VH", "VDD"], &tg.pfet, pfet));
    }

    // HOLD
    let cap = sized.hold_cap;
    instances.extend(mim_units("CH", ["VH", "VSS"], cap.unit_width_nm, cap.unit_length_nm, cap.columns * cap.rows));
    Subcircuit { name: sized.block.name.clone(), ports: PORTS.iter().map(|port| port.to_string()).collect(), instances }
}
