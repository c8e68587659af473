pub mod array;
pub mod geometry;
pub mod pnp;
pub mod rules;

pub use geometry::{Cell, Instance, Label, Layer, Rect};
