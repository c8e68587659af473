// SKY130 periphery rules in nm, named after the rule tables

pub const GRID: i64 = 5; // manufacturing grid

// WELLS
pub const NWELL_WIDTH: i64 = 840; // nwell.1
pub const NWELL_SPACE: i64 = 1270; // nwell.2a

// DIFFUSION AND TAP
pub const DIFF_WIDTH: i64 = 150; // difftap.1
pub const DIFF_SPACE: i64 = 270; // difftap.3
pub const NWELL_ENCLOSE_PDIFF: i64 = 180; // difftap.8
pub const NWELL_ENCLOSE_NTAP: i64 = 180; // difftap.10
pub const PTAP_SPACE_NWELL: i64 = 130; // difftap.11
pub const NDIFF_SPACE_NWELL: i64 = 340; // difftap.9, which Magic also holds for hv diff

// IMPLANTS
pub const IMPLANT_ENCLOSE_DIFF: i64 = 125; // psd.5a, nsd.5a
pub const IMPLANT_ENCLOSE_TAP: i64 = 125; // psd.5b, nsd.5b
pub const IMPLANT_WIDTH: i64 = 380; // psd.1, nsd.1
pub const IMPLANT_SPACE: i64 = 380; // psd.2, nsd.2
pub const IMPLANT_SPACE_OPPOSITE: i64 = 130; // psd.7, nsd.7

// THICK OXIDE
pub const HVI_ENCLOSE_DIFF: i64 = 180; // hvdifftap.22
pub const HV_NWELL_SPACE: i64 = 2000; // hvnwell.8, to any nwell on another net
pub const HV_DIFF_WIDTH: i64 = 290; // hvdifftap.14
pub const HV_DIFF_SPACE: i64 = 300; // hvdifftap.15a
pub const HV_DIFF_SPACE_TAP: i64 = 270; // difftap.3, which Magic also holds for hv diff to hv tap
pub const HV_NDIFF_SPACE_PTAP: i64 = 370; // hvdifftap.15b
pub const HV_NWELL_ENCLOSE_PDIFF: i64 = 330; // hvdifftap.17
pub const HV_NWELL_ENCLOSE_NTAP: i64 = 330; // hvdifftap.19
pub const HV_NWELL_SPACE_PTAP: i64 = 430; // hvdifftap.20
pub const HV_GATE_LENGTH: i64 = 500; // hvpoly.13
pub const HVNTM_WIDTH: i64 = 700; // hvntm.1
pub const HVNTM_ENCLOSE_NDIFF: i64 = 185; // hvntm.3
pub const GATE_WIDTH: i64 = 420; // difftap.2, channel width

// POLY
pub const POLY_SPACE: i64 = 210; // poly.2
pub const DIFF_EXTEND_POLY: i64 = 250; // poly.7
pub const POLY_EXTEND_DIFF: i64 = 130; // poly.8

// LOCAL INTERCONNECT CONTACT
pub const LICON_SIZE: i64 = 170; // licon.1
pub const LICON_SPACE: i64 = 170; // licon.2
pub const DIFF_ENCLOSE_LICON: i64 = 60; // licon.5c, applied on every side
pub const TAP_ENCLOSE_LICON: i64 = 120; // licon.7, applied on every side
pub const POLY_ENCLOSE_LICON: i64 = 80; // licon.8a, applied on every side
pub const POLY_LICON_SPACE_PSDM: i64 = 110; // licon.9
pub const LICON_SPACE_GATE: i64 = 55; // licon.11
pub const POLY_LICON_SPACE_DIFF: i64 = 190; // licon.14
pub const NPC_ENCLOSE_POLY_LICON: i64 = 100; // licon.15

// NITRIDE POLY CUT
pub const NPC_WIDTH: i64 = 270; // npc.1

// LOCAL INTERCONNECT
pub const LI_WIDTH: i64 = 170; // li.1
pub const LI_SPACE: i64 = 170; // li.3
pub const LI_ENCLOSE_LICON: i64 = 80; // li.5, applied on every side

// METAL 1 CONTACT
pub const MCON_SIZE: i64 = 170; // ct.1
pub const MCON_SPACE: i64 = 190; // ct.2
pub const MET1_ENCLOSE_MCON: i64 = 60; // m1.5, applied on every side

// METAL 1
pub const MET1_WIDTH: i64 = 140; // m1.1
pub const MET1_SPACE: i64 = 140; // m1.2
pub const MET1_WIDE: i64 = 3000; // m1.3ab, width above which the wide space applies
pub const MET1_WIDE_SPACE: i64 = 280; // m1.3ab

// VIA 1
pub const VIA1_SIZE: i64 = 150; // via.1a
pub const VIA1_SPACE: i64 = 170; // via.2
pub const MET1_ENCLOSE_VIA1: i64 = 85; // via.5a, applied on every side
pub const MET2_ENCLOSE_VIA1: i64 = 85; // m2.5, applied on every side

// METAL 2
pub const MET2_WIDTH: i64 = 140; // m2.1
pub const MET2_SPACE: i64 = 140; // m2.2
pub const MET2_WIDE_SPACE: i64 = 280; // m2.3ab, met2 over 3 um wide

// VIA 2
pub const VIA2_SIZE: i64 = 200; // via2.1a
pub const VIA2_SPACE: i64 = 200; // via2.2
pub const MET2_ENCLOSE_VIA2: i64 = 85; // via2.5, applied on every side
pub const MET2_ENCLOSE_VIA2_ACROSS: i64 = 40; // via2.4, when two opposite sides keep the via2.5 85 nm
pub const MET3_ENCLOSE_VIA2: i64 = 65; // m3.4

// METAL 3
pub const MET3_WIDTH: i64 = 300; // m3.1
pub const MET3_SPACE: i64 = 300; // m3.2
pub const MET3_WIDE_SPACE: i64 = 400; // m3.3cd, met3 over 3 um wide

// VIA 3
pub const VIA3_SIZE: i64 = 200; // via3.1_a, via3.1_b
pub const VIA3_SPACE: i64 = 200; // via3.2
pub const MET4_ENCLOSE_VIA3: i64 = 65; // m4.3, applied on every side
pub const MET3_ENCLOSE_VIA3: i64 = 90; // via3.5, applied on every side
pub const MET3_MIN_AREA: i64 = 240_000; // m3.6, in nm2

// METAL 4
pub const MET4_WIDTH: i64 = 300; // m4.1
pub const MET4_SPACE: i64 = 300; // m4.2
pub const MET4_WIDE_SPACE: i64 = 400; // m4.5ab, met4 over 3 um wide

// MIM CAPACITOR
pub const CAPM_WIDTH: i64 = 1000; // capm.1
pub const CAPM_SPACE: i64 = 840; // capm.2a, between plates on one bottom plate
pub const CAPM_BOTTOM_PLATE_SPACE: i64 = 1200; // capm.2b, between bottom plates taken as capm grown by capm.3
pub const MET3_ENCLOSE_CAPM: i64 = 140; // capm.3
pub const CAPM_ENCLOSE_VIA3: i64 = 140; // capm.4
pub const CAPM_SPACE_VIA3: i64 = 140; // capm.5, to a via3 outside the plate
pub const CAPM_SPACE_MET3: i64 = 1340; // capm.11 as Magic holds it; the KLayout deck asks 500 of met3 that touches no capm

/// Narrowest tap ring that still takes a licon with its enclosure.
pub const TAP_RING_MIN_WIDTH: i64 = LICON_SIZE + 2 * TAP_ENCLOSE_LICON;

/// Narrowest metal 1 that lands a via1, and metal 2 that lands a via2.
pub const VIA1_LANDING: i64 = VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1;
pub const VIA2_LANDING: i64 = VIA2_SIZE + 2 * MET2_ENCLOSE_VIA2;

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rules_lie_on_the_grid() {
        for value in [
            NWELL_WIDTH, NWELL_SPACE, DIFF_WIDTH, DIFF_SPACE, NWELL_ENCLOSE_PDIFF, NWELL_ENCLOSE_NTAP,
            PTAP_SPACE_NWELL, IMPLANT_ENCLOSE_DIFF, IMPLANT_ENCLOSE_TAP, IMPLANT_WIDTH, LICON_SIZE,
            LICON_SPACE, DIFF_ENCLOSE_LICON, TAP_ENCLOSE_LICON, LI_WIDTH, LI_SPACE, LI_ENCLOSE_LICON,
            MCON_SIZE, MCON_SPACE, MET1_ENCLOSE_MCON, MET1_WIDTH, MET1_SPACE, MET1_WIDE, MET1_WIDE_SPACE, VIA1_SIZE, VIA1_SPACE,
            MET1_ENCLOSE_VIA1, MET2_ENCLOSE_VIA1, MET2_WIDTH, MET2_SPACE, MET2_WIDE_SPACE, VIA2_SIZE, VIA2_SPACE,
            MET2_ENCLOSE_VIA2, MET3_ENCLOSE_VIA2, MET3_WIDTH, MET3_SPACE, POLY_SPACE, DIFF_EXTEND_POLY,
            POLY_EXTEND_DIFF, POLY_ENCLOSE_LICON, POLY_LICON_SPACE_PSDM, LICON_SPACE_GATE, POLY_LICON_SPACE_DIFF,
            NPC_ENCLOSE_POLY_LICON, NPC_WIDTH, IMPLANT_SPACE, IMPLANT_SPACE_OPPOSITE, 
            HVI_ENCLOSE_DIFF, HV_NWELL_SPACE, HV_DIFF_WIDTH, HV_DIFF_SPACE, HV_DIFF_SPACE_TAP,
            HV_NWELL_ENCLOSE_PDIFF, HV_NWELL_ENCLOSE_NTAP, HV_NWELL_SPACE_PTAP,
            HV_GATE_LENGTH, HVNTM_WIDTH, HVNTM_ENCLOSE_NDIFF, GATE_WIDTH, NDIFF_SPACE_NWELL, HV_NDIFF_SPACE_PTAP,
            MET3_WIDE_SPACE, VIA3_SIZE, VIA3_SPACE, MET4_ENCLOSE_VIA3, MET4_WIDTH, MET4_SPACE,
            CAPM_WIDTH, CAPM_SPACE, CAPM_BOTTOM_PLATE_SPACE, MET3_ENCLOSE_CAPM, CAPM_ENCLOSE_VIA3, CAPM_SPACE_VIA3,
            CAPM_SPACE_MET3, MET2_ENCLOSE_VIA2_ACROSS, MET3_ENCLOSE_VIA3, MET4_WIDE_SPACE, MET3_MIN_AREA,
        ] {
            assert_eq!(value % GRID, 0, "{value}");
        }
    }
}
