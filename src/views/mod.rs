pub mod liberty;
