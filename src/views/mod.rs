pub mod ibis;
pub mod liberty;
pub mod sdf;
pub mod verilog;
