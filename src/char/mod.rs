pub mod cells;
pub mod decks;
pub mod grid;
pub mod library;
pub mod netlists;
pub mod paths;
pub mod recipe;
pub mod settle;
