pub mod cache;
pub mod child;
pub mod deck;
pub mod measure;
pub mod runner;
