pub mod gate_layout;
pub mod gates;
pub mod periphery;
pub mod rc_line;
pub mod replica;
pub mod sense_layout;
pub mod tracking_row;
