use super::geometry::{contact_array, Cell, Layer, Rect};
use super::rules::*;

/// Half-sides of the rings of one substrate PNP unit, about its centre.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PnpUnit {
    pub emitter: i64,
    pub emitter_implant: i64,
    pub base_inner: i64,
    pub base_outer: i64,
    pub nwell: i64,
    pub collector_inner: i64,
    pub half_pitch: i64, // collector ring outer edge, so units abut at 2 * half_pitch
}

impl PnpUnit {
    pub fn new(emitter_side: i64) -> PnpUnit {
        let emitter = emitter_side / 2;
        let emitter_implant = emitter + IMPLANT_ENCLOSE_DIFF;
        let base_inner = (emitter + DIFF_SPACE).max(emitter_implant + IMPLANT_ENCLOSE_TAP);
        let base_outer = base_inner + TAP_RING_MIN_WIDTH;
        let nwell = (base_outer + NWELL_ENCLOSE_NTAP).max(emitter + NWELL_ENCLOSE_PDIFF);
        assert!(base_inner - MET1_WIDE_SPACE <= emitter, "emitter met1 must stay on the emitter li");
        let collector_inner = nwell + PTAP_SPACE_NWELL;

        // abutting units keep their bases one nwell space apart
        let half_pitch = nwell + NWELL_SPACE / 2;
        assert!(half_pitch - collector_inner >= TAP_RING_MIN_WIDTH);
        PnpUnit { emitter, emitter_implant, base_inner, base_outer, nwell, collector_inner, half_pitch }
    }

    pub fn pitch(&self) -> i64 {
        2 * self.half_pitch
    }

    /// The emitter's top metal, met2, which the array routes on.
    pub fn emitter_plate(&self) -> Rect {
        Rect::centred(0, 0, self.emitter, self.emitter)
    }

    /// One unit, centred on the origin: emitter on met2, base and collector tied on met1.
    pub fn draw(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name);
        let square = |half: i64| Rect::centred(0, 0, half, half);

        // EMITTER
        let emitter = square(self.emitter);
        cell.add(Layer::Diff, emitter);
        cell.add(Layer::Psdm, square(self.emitter_implant));
        cell.add(Layer::Li, emitter);
        cell.add_all(Layer::Licon, contact_array(emitter, LICON_SIZE, LICON_SPACE, DIFF_ENCLOSE_LICON.max(LI_ENCLOSE_LICON)));
        // both plates are wide, so the emitter's met1 keeps the wide space to the base frame
        let plate = square(self.base_inner - MET1_WIDE_SPACE);
        cell.add(Layer::Met1, plate);
        cell.add_all(Layer::Mcon, contact_array(plate, MCON_SIZE, MCON_SPACE, MET1_ENCLOSE_MCON));
        cell.add(Layer::Met2, emitter);
        cell.add_all(Layer::Via1, contact_array(plate, VIA1_SIZE, VIA1_SPACE, MET1_ENCLOSE_VIA1.max(MET2_ENCLOSE_VIA1)));

        // BASE
        cell.add(Layer::Nwell, square(self.nwell));
        let base = square(self.base_outer).ring(self.base_outer - self.base_inner);
        self.contacted_ring(&mut cell, &base);
        cell.add_all(Layer::Nsdm, square(self.nwell).ring(self.nwell - self.emitter_implant));

        // COLLECTOR
        let collector = square(self.half_pitch).ring(self.half_pitch - self.collector_inner);
        self.contacted_ring(&mut cell, &collector);
        let implant_outer = self.half_pitch + IMPLANT_ENCLOSE_TAP;
        cell.add_all(Layer::Psdm, square(implant_outer).ring(implant_outer - self.nwell));

        // base and collector share one met1 frame
        cell.add_all(Layer::Met1, square(self.half_pitch).ring(self.half_pitch - self.base_inner));
        cell.add(Layer::PnpMarker, square(self.half_pitch));
        cell
    }

    fn contacted_ring(&self, cell: &mut Cell, sides: &[Rect; 4]) {
        for side in sides {
            cell.add(Layer::Tap, *side);
            cell.add(Layer::Li, *side);
            cell.add_all(Layer::Licon, contact_array(*side, LICON_SIZE, LICON_SPACE, TAP_ENCLOSE_LICON));
            cell.add_all(Layer::Mcon, contact_array(*side, MCON_SIZE, MCON_SPACE, TAP_ENCLOSE_LICON));
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unit_of_the_large_pnp() {
        let unit = PnpUnit::new(3400);
        assert_eq!(unit.emitter, 1700);
        assert_eq!(unit.base_inner, 1970);
        assert_eq!(unit.nwell, 2560);
        assert_eq!(unit.pitch(), 6390);

        // neighbouring bases one nwell space apart
        assert_eq!(unit.pitch() - 2 * unit.nwell, NWELL_SPACE);
    }

    #[test]
    fn emitter_area_selects_the_kit_device() {
        // Magic extracts W3p40L3p40 for an emitter area between 11.55 and 11.57 um2
        let cell = PnpUnit::new(3400).draw("unit");
        let diffusion: Vec<_> = cell.shapes.iter().filter(|(layer, _)| *layer == Layer::Diff).collect();
        assert_eq!(diffusion.len(), 1);
        let area = diffusion[0].1.width() * diffusion[0].1.height();
        assert_eq!(area, 11_560_000);
    }

    #[test]
    fn every_shape_on_grid() {
        let cell = PnpUnit::new(3400).draw("unit");
        assert!(cell.shapes.iter().all(|(_, rect)| rect.on_grid()));
    }
}
