pub mod char;
pub mod check;
pub mod kit;
pub mod limits;
pub mod lock;
pub mod spice;
pub mod table;
pub mod views;
