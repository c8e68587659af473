use crate::description::{Capacitor, Sized};
use crate::layout::geometry::Library;
use crate::layout::{array, bias, boot, core};
use crate::netlist;

/// Everything that `magpie views` writes for one cell.
pub struct CellViews {
    pub name: String,
    pub library: Library,
    pub spice: String,
    pub ground: Vec<&'static str>,
    pub power: Vec<&'static str>,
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
    };
    vec![
        CellViews {
            name: array.cell.clone(),
            library: array_library,
            spice: netlist::pnp_array(array).to_spice(source),
            ground: vec!["VSS"],
            power: vec![],
        },
        CellViews {
            name: mirror.cell.clone(),
            library: bias_library,
            spice: netlist::bias(mirror).to_spice(source),
            ground: vec![],
            power: vec!["VDD"],
        },
        CellViews {
            name: dveb.cell.clone(),
            library: core_library,
            spice: netlist::dveb_core(dveb, array, mirror).to_spice(source),
            ground: vec!["VSS"],
            power: vec!["VDD"],
        },
        capacitor(&sized.hold_cap),
        capacitor(&sized.emitter_cap),
        CellViews {
            name: sized.boot.cell.clone(),
            library: boot::draw(&sized.boot),
            spice: netlist::boot_switch(&sized.boot).to_spice(source),
            ground: vec!["VSS"],
            power: vec!["VDD"],
        },
    ]
}
