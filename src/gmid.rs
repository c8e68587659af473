// INTERFACE STUB: the table builder replaces the bodies; the signatures are what sizing uses.
use std::path::Path;

use anyhow::{bail, Result};

/// Small-signal figures of one device per its own W, at one bias point.
/// pfet voltages and currents are magnitudes (VSG, VSD, VBS, ISD).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MosPoint {
    pub id_lin: f64,  // A, at vds_lin
    pub gds_lin: f64, // S, at vds_lin
    pub cgg_lin: f64, // F, at vds_lin
    pub id_sat: f64,  // A, at vds_sat
    pub gm_sat: f64,  // S, at vds_sat
    pub gds_sat: f64, // S, at vds_sat
    pub cgg_sat: f64, // F, at vds_sat
}

#[derive(Debug, Clone)]
pub struct MosTable {}

impl MosTable {
    pub fn at(&self, _w_um: f64, _l_um: f64, _vsb: f64, _vgs: f64) -> Result<MosPoint> {
        bail!("gm/ID tables are not built yet")
    }

    pub fn vgs_for_current(&self, _w_um: f64, _l_um: f64, _vsb: f64, _id_sat: f64) -> Result<f64> {
        bail!("gm/ID tables are not built yet")
    }

    pub fn widths_um(&self) -> &[f64] {
        &[]
    }

    pub fn lengths_um(&self) -> &[f64] {
        &[]
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PnpFit {
    pub saturation_current: f64, // A, emitter current extrapolated to VEB = 0
    pub ideality: f64,
}

#[derive(Debug, Clone)]
pub struct PnpTable {}

impl PnpTable {
    pub fn veb(&self, _ie: f64) -> Result<f64> {
        bail!("gm/ID tables are not built yet")
    }

    /// Base current over collector current at emitter current `ie`.
    pub fn base_fraction(&self, _ie: f64) -> Result<f64> {
        bail!("gm/ID tables are not built yet")
    }

    /// Least-squares fit of ln(IE) against VEB between two emitter currents.
    pub fn fit(&self, _ie_low: f64, _ie_high: f64) -> Result<PnpFit> {
        bail!("gm/ID tables are not built yet")
    }
}

/// Runs the sweeps of `config` and writes the tables under `out`.
pub fn build(config: &Path, _out: &Path) -> Result<()> {
    bail!("{}: the table builder is not written yet", config.display())
}

#[derive(Debug, Clone)]
pub struct Tables {}

impl Tables {
    pub fn load(folder: &Path) -> Result<Tables> {
        bail!("{}: gm/ID tables are not built yet", folder.display())
    }

    pub fn mos(&self, device: &str, corner: &str, temp_c: f64) -> Result<&MosTable> {
        bail!("no table for {device} at {corner}, {temp_c} C")
    }

    pub fn pnp(&self, corner: &str, temp_c: f64) -> Result<&PnpTable> {
        bail!("no PNP table at {corner}, {temp_c} C")
    }
}
