pub mod description;
pub mod layout;
pub mod netlist;
pub mod physics;
pub mod sizing;
pub mod views;
