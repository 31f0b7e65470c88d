pub mod between;
pub mod kit_compare;
