pub mod bitcell;
pub mod layers;
pub mod layout;
pub mod lef;
pub mod netlist;
pub mod snm;
pub mod views;
