pub mod antenna;
pub mod between;
pub mod kit_compare;
