pub mod liberty;
pub mod verilog;
