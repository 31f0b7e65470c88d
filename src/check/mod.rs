pub mod agreement;
pub mod antenna;
pub mod icarus;
pub mod kit_compare;
pub mod mapping;
pub mod paths;
pub mod pins;
