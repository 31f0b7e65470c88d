pub mod liberty;
pub mod sdf;
