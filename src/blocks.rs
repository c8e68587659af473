use crate::description::{Capacitor, Sized, TgSized};
use crate::layout::geometry::Library;
use crate::layout::{array, bias, boot, core, frontend as top_cell, pair, tg};
use crate::netlist;

/// Everything that `magpie views` writes for one cell.
pub struct CellViews {
    pub name: String,
    pub library: Library,
    pub spice: String,
    pub ground: Vec<&'static str>,
    pub power: Vec<&'static str>,
    pub inputs: Vec<&'static str>,
    pub outputs: Vec<&'static str>,
}

/// The cells of the front end, children before parents.
pub fn frontend(sized: &Sized, source: &str) -> Vec<CellViews> {
    let array = &sized.pnp_array;
    let mirror = &sized.bias;
    let dveb = &sized.core;
    let array_library = array::draw(array);
    let bias_library = bias::draw(mirror);
    let core_library = core::draw(dveb, array, &array_library, &bias_library);
    let capacitor = |sized: &Capacitor| CellViews {
        name: sized.cell.clone(),
        library: Library { cells: vec![sized.array().draw(&sized.cell).cell] },
        spice: netlist::capacitor(sized).to_spice(source),
        ground: vec![],
        power: vec![],
        inputs: vec![],
        outputs: vec![],
    };
    let hold = capacitor(&sized.hold_cap);
    let emitter = capacitor(&sized.emitter_cap);
    let boot_library = boot::draw(&sized.boot);
    let pair = switch_pair(sized, &boot_library, &hold.library, &emitter.library, source);
    let whole = CellViews {
        name: sized.block.name.clone(),
        library: top_cell::draw(&sized.block.name, &sized.frontend, &array.cell, &core_library, &pair.library),
        spice: netlist::frontend(&sized.block.name, dveb, &sized.pair).to_spice(source),
        ground: vec!["VSS"],
        power: vec!["VDD"],
        inputs: vec!["CLK", "IREF"],
        outputs: vec!["VH1", "VH2"],
    };
    vec![
        CellViews {
            name: array.cell.clone(),
            library: array_library,
            spice: netlist::pnp_array(array).to_spice(source),
            ground: vec!["VSS"],
            power: vec![],
            inputs: vec![],
            outputs: vec![],
        },
        CellViews {
            name: mirror.cell.clone(),
            library: bias_library,
            spice: netlist::bias(mirror).to_spice(source),
            ground: vec![],
            power: vec!["VDD"],
            inputs: vec!["IREF"],
            outputs: vec!["IO1", "IO2"],
        },
        CellViews {
            name: dveb.cell.clone(),
            library: core_library,
            spice: netlist::dveb_core(dveb, array, mirror).to_spice(source),
            ground: vec!["VSS"],
            power: vec!["VDD"],
            inputs: vec!["IREF"],
            outputs: vec!["E1", "E2"],
        },
        hold,
        emitter,
        CellViews {
            name: sized.boot.cell.clone(),
            library: boot_library,
            spice: netlist::boot_switch(&sized.boot).to_spice(source),
            ground: vec!["VSS"],
            power: vec!["VDD"],
            inputs: vec!["E", "CLK"],
            outputs: vec!["VH"],
        },
        pair,
        whole,
    ]
}

/// The transmission-gate sampler, one cell.
pub fn tg_sampler(sized: &TgSized, source: &str) -> Vec<CellViews> {
    vec![CellViews {
        name: sized.block.name.clone(),
        library: tg::draw(sized),
        spice: netlist::tg::tg_sampler(sized).to_spice(source),
        ground: vec!["VSS"],
        power: vec!["VDD"],
        inputs: vec!["CLK", "VIN"],
        outputs: vec!["VH"],
    }]
}

pub fn switch_pair(sized: &Sized, boot: &Library, hold: &Library, emitter: &Library, source: &str) -> CellViews {
    CellViews {
        name: sized.pair.cell.clone(),
        library: pair::draw(&sized.pair, boot, hold, emitter),
        spice: netlist::switch_pair(&sized.pair, &sized.boot, &sized.hold_cap, &sized.emitter_cap).to_spice(source),
        ground: vec!["VSS"],
        power: vec!["VDD"],
        inputs: vec!["E1", "E2", "CLK"],
        outputs: vec!["VH1", "VH2"],
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::tests_support::sized;
    use crate::layout::pair::tests::stand_in;

    #[test]
    fn switch_pair_labels_every_port_of_its_netlist() {
        let sized = sized();
        let capacitor = |cell: &Capacitor| Library { cells: vec![cell.array().draw(&cell.cell).cell] };
        let views = switch_pair(&sized, &stand_in(28000), &capacitor(&sized.hold_cap), &capacitor(&sized.emitter_cap), "frontend.sized.toml");
        let header = views.spice.lines().find(|line| line.starts_with(".subckt")).unwrap();
        let mut ports: Vec<&str> = header.split_whitespace().skip(2).collect();
        let mut labels: Vec<&str> = views.library.top().labels.iter().map(|label| label.text.as_str()).collect();
        ports.sort();
        labels.sort();
        labels.dedup();
        assert_eq!(ports, labels);
        assert_eq!(views.library.top().name, "magpie_switch_pair");
        assert!(views.spice.contains("Xboot2 E2 VH2 G2 CLK VDD VSS magpie_boot_switch"));
    }

    #[test]
    fn frontend_draws_the_pair_after_its_parts() {
        let names: Vec<String> = frontend(&sized(), "frontend.sized.toml").into_iter().map(|views| views.name).collect();
        let at = |cell: &str| names.iter().position(|name| name == cell).unwrap();
        for part in ["magpie_hold_cap", "magpie_emitter_cap", "magpie_boot_switch"] {
            assert!(at(part) < at("magpie_switch_pair"), "{part}");
        }
    }
}
