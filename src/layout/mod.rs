pub mod array;
pub mod bias;
pub mod boot;
pub mod core;
pub mod frontend;
pub mod geometry;
pub mod mim;
pub mod mos;
pub mod pair;
pub mod pnp;
pub mod rules;
pub mod tg;

pub use geometry::{Cell, Instance, Label, Layer, Orientation, Rect};
