pub mod tracking;
pub mod route;
pub mod timing;
