pub mod column_tap;
pub mod gate_layout;
pub mod gates;
pub mod periphery;
pub mod periphery_layout;
pub mod rc_line;
pub mod replica;
pub mod tracking_row;
