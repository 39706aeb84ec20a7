pub mod tracking;
pub mod route;
